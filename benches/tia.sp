tia: input impedance, transimpedance, bandwidth behind the line, bias, linearity and noise
.include sg13g2_stdcell.spice
.include ../spice/interposer.spice
.include ../spice/rx_frontend.spice

* supplies
vdd_dut vdd_dut 0 {vdd}
vdd_rep vdd_rep 0 {vdd}
vdd_load vdd_load 0 {vdd}
vdd_line vdd_line 0 {vdd}
vtx vtx 0 {vdd_tx}

* slicer clocks held in reset and trims at code 0, through kit inverters
vhold hold 0 {vdd}
xclk_low clk_low hold vdd_load 0 sg13g2_inv_1
xtrim_low trim_low hold vdd_load 0 sg13g2_inv_1

* current drive, the tia alone on its own supply
iin 0 in_imp dc 0 ac 1
xdut in_imp out_imp vdd_dut 0 tia
xrep ref_imp vdd_rep 0 tia_replica
xdecouple ref_imp 0 cap_cmim w=20e-6 l=20e-6 m=1
xeven ref_imp out_imp clk_low trim_low trim_low trim_low trim_low trim_low trim_low trim_low
+ q_even qb_even vdd_load 0 slicer
xodd ref_imp out_imp clk_low trim_low trim_low trim_low trim_low trim_low trim_low trim_low
+ q_odd qb_odd vdd_load 0 slicer

* behind the line: 200 ohm source, pads, 4 mm of wire, front end
* The 1 F series capacitor keeps the source from drawing dc, so the tia stays at its own quiescent point.
vsource source 0 dc 0 ac 1
cblock source drive 1
rdrive drive near 200
xline hold_a near hold_b end_a far end_b 0 interposer
xpad_near near vtx 0 pad_esd
xpad_far far vdd_line 0 pad_esd
xfront far out_line ref_line clk_low clk_low
+ trim_low trim_low trim_low trim_low trim_low trim_low trim_low
+ trim_low trim_low trim_low trim_low trim_low trim_low trim_low
+ q_line_even qb_line_even q_line_odd qb_line_odd vdd_line 0 rx_frontend

* quiet neighbours, held low at the near end and ending in their own tia
xhold_a 0 vtx hold_a vtx 0 tx_driver
xhold_b 0 vtx hold_b vtx 0 tx_driver
xpad_ha hold_a vtx 0 pad_esd
xpad_hb hold_b vtx 0 pad_esd
xpad_ea end_a vdd_line 0 pad_esd
xpad_eb end_b vdd_line 0 pad_esd
xtia_a end_a tia_a vdd_line 0 tia
xtia_b end_b tia_b vdd_line 0 tia

.control
set num_threads=1

op
let bias_ma = -i(vdd_dut) * 1e3
let replica_ma = -i(vdd_rep) * 1e3
let vout_mv = v(out_imp) * 1e3
let vrep_mv = v(ref_imp) * 1e3
let offset_mv = abs(vout_mv - vrep_mv)
print bias_ma replica_ma vout_mv vrep_mv offset_mv

ac dec 50 1e6 2e10
let zin = mag(v(in_imp))
meas ac zin_worst max zin from=1e7 to=1e9
let rin_ohm = zin_worst
let zt_ohm = mag(v(out_imp))[0]
let transfer = mag(v(out_line))
let transfer_low = transfer[0]
let transfer_corner = transfer_low / sqrt(2)
meas ac transfer_peak max transfer
meas ac f_corner when transfer=transfer_corner fall=last
let bw_ghz = f_corner / 1e9
let peaking_db = 20 * log10(transfer_peak / transfer_low)
let zt_line_ohm = transfer_low * 200
print rin_ohm zt_ohm zt_line_ohm bw_ghz peaking_db
set zt_value = "$&zt_ohm"

* output noise at the slicer input, tia output against the replica, over 1 MHz to 10 GHz
noise v(out_line, ref_line) vsource dec 20 1e6 1e10
setplot noise2
let noise_out_mv = onoise_total * 1e3
let noise_in_ua = onoise_total / $zt_value * 1e6
print noise_out_mv noise_in_ua

dc iin -1.2m 1.2m 0.1m
let vout_dc = v(out_imp)
let rest = vout_dc[12]
let swing_in_mv = abs(vout_dc[24] - rest) * 1e3
let swing_out_mv = abs(vout_dc[0] - rest) * 1e3
let ideal_mv = $zt_value * 1.2
let error_in = abs(swing_in_mv - ideal_mv) / ideal_mv * 100
let error_out = abs(swing_out_mv - ideal_mv) / ideal_mv * 100
let linearity_pct = max(error_in, error_out)
print swing_in_mv swing_out_mv linearity_pct

rusage elapsed
.endc

.end
