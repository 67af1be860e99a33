tia: input impedance, transimpedance, bandwidth, bias and linearity

.param vdd=1.2

* supplies
vdd_dut vdd_dut 0 {vdd}
vdd_imp vdd_imp 0 {vdd}
vdd_rep vdd_rep 0 {vdd}

* channel stand-in
* The 1 F series capacitor keeps the source from drawing dc, so the tia stays at its own quiescent point.
vsource source 0 dc 0 ac 1
cblock source line 1
rline line in 280
cpad in 0 150f
xdut in out vdd_dut 0 tia
cslicer out 0 15f
cwire out 0 10f

* current drive
iin 0 in_imp dc 0 ac 1
ximp in_imp out_imp vdd_imp 0 tia
cslicer_imp out_imp 0 15f
cwire_imp out_imp 0 10f

* replica and both slicer inputs
xrep ref vdd_rep 0 tia_replica
cslicer_rep ref 0 30f
cwire_rep ref 0 20f

.control
set num_threads=1

op
let bias_ma = -i(vdd_dut) * 1e3
let replica_ma = -i(vdd_rep) * 1e3
let vout_mv = v(out) * 1e3
let vrep_mv = v(ref) * 1e3
let offset_mv = abs(vout_mv - vrep_mv)
print bias_ma replica_ma vout_mv vrep_mv offset_mv

ac dec 100 1e6 2e10
let zin = mag(v(in_imp))
meas ac zin_worst max zin from=1e7 to=1e9
let rin_ohm = zin_worst
let zt_ohm = mag(v(out_imp))[0]
let zt_source = mag(v(out)) * 280
let zt_low = zt_source[0]
let zt_corner = zt_low / sqrt(2)
meas ac zt_peak max zt_source
meas ac f_corner when zt_source=zt_corner fall=last
let bw_ghz = f_corner / 1e9
let peaking_db = 20 * log10(zt_peak / zt_low)
print rin_ohm zt_ohm bw_ghz peaking_db
set zt_value = "$&zt_ohm"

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
.endc

.end
