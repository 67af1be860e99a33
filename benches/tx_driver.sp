tx_driver output resistance, edge, high impedance and dead time
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vsup sup 0 {vdd_tx}

* edge into the pad alone
vstim stim 0 pwl(0 {vdd_tx} 1n {vdd_tx} 1.03n 0 3n 0 3.03n {vdd_tx})
xdrive din_drive stim sup 0 sg13g2_inv_2
vdin din_drive din 0
xenable oe 0 sup 0 sg13g2_inv_1
xdut din oe pad sup_dut 0 tx_driver
vdut sup_dut 0 {vdd_tx}
xesd pad sup 0 pad_esd
cpad pad 0 98f

* output resistance, both states, pad forced
xhigh_in din_high 0 sup 0 sg13g2_inv_1
xlow_in din_low sup sup 0 sg13g2_inv_1
xhigh din_high oe pad_high sup 0 tx_driver
xlow din_low oe pad_low sup 0 tx_driver
vhigh force pad_high 0
vlow force pad_low 0
vforce force 0 0.6

* high impedance, both data states
xoff oe_off sup sup 0 sg13g2_inv_1
xzhigh din_high oe_off pad_zhigh sup 0 tx_driver
xzlow din_low oe_off pad_zlow sup 0 tx_driver
vzhigh zforce pad_zhigh 0
vzlow zforce pad_zlow 0
vzforce zforce 0 0

.control
set num_threads=1

dc vforce 0.2 1.0 0.2
let rup = (v(sup) - v(force)) / (-i(vhigh))
let rdown = v(force) / i(vlow)
print rup rdown
let rmin = min(vecmin(rup), vecmin(rdown))
let rmax = max(vecmax(rup), vecmax(rdown))
echo rout_min_ohm = $&rmin
echo rout_max_ohm = $&rmax

dc vzforce 0 1.14 0.02
let leak_high = vecmax(abs(i(vzhigh)))
let leak_low = vecmax(abs(i(vzlow)))
let leak = max(leak_high, leak_low)
let leak_max = leak * 1e6
echo hiz_leak_ua = $&leak_max

tran 1p 5n
let vtx = v(sup)[0]
let lo = 0.2 * vtx
let hi = 0.8 * vtx
let von = vtx - 0.4
meas tran t_rise trig v(pad) val=$&lo rise=1 targ v(pad) val=$&hi rise=1
meas tran t_fall trig v(pad) val=$&hi fall=1 targ v(pad) val=$&lo fall=1
let edge = max(t_rise, t_fall)
let edge_ps = edge * 1e12
echo edge_ps = $&edge_ps
let half = 0.5 * vtx
meas tran t_delay trig v(din) val=$&half rise=1 targ v(pad) val=$&half rise=1
let delay_ps = t_delay * 1e12
echo delay_ps = $&delay_ps

* driver's own supply over one rise and one fall, pad load included
meas tran q_cycle integ i(vdut) from=0.5n to=4.5n
let energy_fj = -q_cycle * vtx * 1e15
echo energy_fj = $&energy_fj

* input capacitance, from the charge into din on its rising edge
meas tran q_din integ i(vdin) from=0.5n to=2.5n
let cin_ff = q_din / vtx * 1e15
echo cin_ff = $&cin_ff

* p turns on only after n is off, and the reverse on the falling edge
meas tran n_off when v(xdut.ngate)=0.4 fall=1
meas tran p_on when v(xdut.pgate)=$&von fall=1
meas tran p_off when v(xdut.pgate)=$&von rise=1
meas tran n_on when v(xdut.ngate)=0.4 rise=1
let gap_rise = p_on - n_off
let gap_fall = n_on - p_off
let gap = min(gap_rise, gap_fall)
let deadtime_ps = gap * 1e12
echo deadtime_ps = $&deadtime_ps

rusage elapsed
.endc
.end
