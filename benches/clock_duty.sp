clock duty: clock pad, tia and clk_buffer on its line load, corrector settled from a preset
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdd 0 {vdd}

* forwarded clock at the pad: 1 GHz behind 200 ohm and the pad's 98 fF, with a second
* harmonic in phase with the crossings, so the source's high time is 518 ps
vfund src1 0 sin(0 0.28 1g 0 0 0)
vharm src2 src1 sin(0 0.02 2g 0 0 90)
cblock src2 drive 1
rdrive drive pad 200
cpad pad 0 98f

* clock front of rx_clock
xesd pad vdd 0 pad_esd
xtia pad tia_out vdd 0 tia
xbuffer tia_out clk_square clkb_square vdd 0 clk_buffer
xdummy dummy_out clkb_square vdd 0 sg13g2_inv_2

* the input of delay_coarse: its first line inverter, which drives the next one and the
* tap 0 buffer, with the line inverter after that; the rest of the line does not reach clk_square
xline0p u0 clk_square vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xline0n u0 clk_square 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 m=1
xline1p t0 u0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xline1n t0 u0 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 m=1
xtap0p tap0 u0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xtap0n tap0 u0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xline2p u1 t0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xline2n u1 t0 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 m=1
ctap0 tap0 0 2f

* the operating point holds the loop nodes at half the supply, and they are free from time 0
.ic v(xbuffer.vb)={vdd/2} v(xbuffer.avgp)={vdd/2} v(xbuffer.avgn)={vdd/2}

.control
set num_threads=1
save v(vdd) v(tia_out) v(clk_square) v(clkb_square) v(xbuffer.vb)
tran 1p 400n 0 20p
rusage time
meas tran supply avg v(vdd) from=1n to=2n
let half = supply/2

* mean high time over ten periods at the end and 50 ns earlier, about half a ringing
* period of the loop, so a loop still settling shows as drift
foreach window 338n 388n
  let high = 0
  foreach period 1 2 3 4 5 6 7 8 9 10
    meas tran up_$window$period when v(clk_square)=$&half rise=$period td=$window
    meas tran down_$window$period when v(clk_square)=$&half fall=1 td=up_$window$period
    let high = high + (down_$window$period - up_$window$period)/10
  end
  let high_$window = high
end
let duty_ps = 1e12*(high_388n - 500p)
let duty_error_ps = abs(duty_ps)
let drift_ps = 1e12*(high_388n - high_338n)
meas tran vb_level avg v(xbuffer.vb) from=388n to=398n
let vb_mv = 1e3*vb_level
meas tran tia_high max v(tia_out) from=388n to=398n
meas tran tia_low min v(tia_out) from=388n to=398n
let tia_swing_mv = 1e3*(tia_high - tia_low)
print duty_ps duty_error_ps drift_ps vb_mv tia_swing_mv
.endc
.end
