channel loss at 1 GHz and coupling share of the interposer model
.include ../spice/interposer.spice

vrx vrx 0 {vdd}
vtx vtx 0 {vdd_tx}
vmid mid 0 {vdd/2}

* victim into the far pad alone, quiet neighbours held low by their own drivers
vdrive drive mid ac 1
rdrive drive near 50
xline hold_a near hold_b end_a far end_b 0 interposer
xpad_near near vtx 0 pad_esd
xpad_far far vrx 0 pad_esd
xhold_a 0 vtx hold_a vtx 0 tx_driver
xhold_b 0 vtx hold_b vtx 0 tx_driver
xpad_ha hold_a vtx 0 pad_esd
xpad_hb hold_b vtx 0 pad_esd
xpad_ea end_a vrx 0 pad_esd
xpad_eb end_b vrx 0 pad_esd
xtia_a end_a tia_a vrx 0 tia
xtia_b end_b tia_b vrx 0 tia

* victim into the tia, neighbours as above
vdrive_rx drive_rx mid ac 1
rdrive_rx drive_rx near_rx 50
xline_rx hold_ra near_rx hold_rb end_ra far_rx end_rb 0 interposer
xpad_near_rx near_rx vtx 0 pad_esd
xpad_far_rx far_rx vrx 0 pad_esd
xtia far_rx tia_out vrx 0 tia
xhold_ra 0 vtx hold_ra vtx 0 tx_driver
xhold_rb 0 vtx hold_rb vtx 0 tx_driver
xpad_hra hold_ra vtx 0 pad_esd
xpad_hrb hold_rb vtx 0 pad_esd
xpad_era end_ra vrx 0 pad_esd
xpad_erb end_rb vrx 0 pad_esd
xtia_ra end_ra tia_ra vrx 0 tia
xtia_rb end_rb tia_rb vrx 0 tia

* coupling, pads left out: neighbours grounded against neighbours driven in phase
vground probe_g 0 dc 0 ac 1
xground 0 probe_g 0 0 open_g 0 0 interposer cpad=0
vphase probe_p 0 dc 0 ac 1
vbeside beside 0 dc 0 ac 1
xphase beside probe_p beside open_pa open_p open_pb 0 interposer cpad=0
.control
set num_threads=1

ac dec 20 1e6 10e9
meas ac transfer_dc find vdb(far) at=1e6
meas ac transfer_1g find vdb(far) at=1e9
meas ac transfer_rx_dc find vdb(far_rx) at=1e6
meas ac transfer_rx_1g find vdb(far_rx) at=1e9
let loss = transfer_dc - transfer_1g
let loss_rx = transfer_rx_dc - transfer_rx_1g
echo loss_db = $&loss
echo loss_tia_db = $&loss_rx
let loss_curve = vdb(far) - transfer_dc
let loss_curve_rx = vdb(far_rx) - transfer_rx_dc
wrdata channel_loss.txt loss_curve loss_curve_rx

ac lin 1 1e6 1e6
let c_ground = imag(-i(vground)) / (2 * pi * 1e6)
let c_phase = imag(-i(vphase)) / (2 * pi * 1e6)
let share = 100 * (1 - c_phase / c_ground)
let c_ground_ff = c_ground * 1e15
echo line_cap_ff = $&c_ground_ff
echo coupling_pct = $&share

rusage elapsed
.endc
.end
