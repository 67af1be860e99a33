delay line walk: every coarse tap on a running 1 GHz clock, fine codes 0 to 15 on two bits
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../spice/clock_split.spice

vvdd vdd 0 {vdd}

* KLU gives the sparse default's figures to the last digit at less CPU
.option klu

* four edges to load the select flops, a pause to empty the line, then 1 GHz; a smooth square
* wave sets no breakpoints, which would cut the step at every corner of a pwl ramp
bck ck0 0 v = (time > 0.6n && time < 4.8n) || time > 7.6n ? vdd/2*(1 + tanh(11*sin(6.283185307e9*(time - 0.015n)))) : 0
xck1 ck1 ck0 vdd 0 sg13g2_inv_1
xck2 ckin ck1 vdd 0 sg13g2_inv_4

* coarse tap walked one step every 2.42 ns through register inverters
vsel0 nsel0 0 pulse({vdd} 0 11n 30p 30p 2.39n 4.84n)
vsel1 nsel1 0 pulse({vdd} 0 13.42n 30p 30p 4.81n 9.68n)
vsel2 nsel2 0 pulse({vdd} 0 18.26n 30p 30p 9.65n 19.36n)
vsel3 nsel3 0 pulse({vdd} 0 27.94n 30p 30p 19.33n 38.72n)
vsel4 nsel4 0 pulse({vdd} 0 47.3n 30p 30p 38.69n 77.44n)
xsel0 sel0 nsel0 vdd 0 sg13g2_inv_1
xsel1 sel1 nsel1 vdd 0 sg13g2_inv_1
xsel2 sel2 nsel2 vdd 0 sg13g2_inv_1
xsel3 sel3 nsel3 vdd 0 sg13g2_inv_1
xsel4 sel4 nsel4 vdd 0 sg13g2_inv_1
xdut ckin cout sel4 sel3 sel2 sel1 sel0 vdd 0 delay_coarse

* word clocks, reset released during the pause
vrst nrst 0 pwl(0 {vdd} 6n {vdd} 6.03n 0)
xrst rst_n nrst vdd 0 sg13g2_inv_1
xdiv cout rst_n clk_250 clk_125 vdd 0 div4
c250 clk_250 0 20f
c125 clk_125 0 20f

* fine code levels from register inverters
vhigh nhigh 0 0
vlow nlow 0 {vdd}
xhigh high nhigh vdd 0 sg13g2_inv_1
xlow low nlow vdd 0 sg13g2_inv_1

* two bits whose fine codes follow the tap modulo 8, 0 to 7 and 8 to 15, so every code
* meets four taps; the other fourteen fine inputs as their gate capacitance
* the fine codes move 1.8 ns after sel, after the measured edge of the step before has left the
* fine stage and 0.6 ns before the measured edge of this step reaches it
vcode0 ncode0 0 pulse({vdd} 0 12.8n 30p 30p 2.39n 4.84n)
vcode1 ncode1 0 pulse({vdd} 0 15.22n 30p 30p 4.81n 9.68n)
vcode2 ncode2 0 pulse({vdd} 0 20.06n 30p 30p 9.65n 19.36n)
xcode0 code0 ncode0 vdd 0 sg13g2_inv_1
xcode1 code1 ncode1 vdd 0 sg13g2_inv_1
xcode2 code2 ncode2 vdd 0 sg13g2_inv_1
xfa cout fa low code2 code1 code0 vdd 0 delay_fine
xfb cout fb high code2 code1 code0 vdd 0 delay_fine
cfine cout 0 42f

* each bit's clock_split, slicer (40 fF) and deser4 (15 fF) clock inputs as capacitors
xsplit_a fa cea coa mida vdd 0 clock_split
ccea cea 0 55f
ccoa coa 0 55f
xsplit_b fb ceb cob midb vdd 0 clock_split
cceb ceb 0 55f
ccob cob 0 55f

.control
set num_threads=1
save v(vdd) v(ckin) v(cout) v(clk_250) v(fa) v(fb)
* a 12 ps maximum step keeps the tap steps within about 1 ps of a 10 ps run at 60 % of its CPU;
* 15 ps moved range_ps by 6.6 ps at fast
tran 12p 91n
rusage time
meas tran supply avg v(vdd) from=1n to=2n
let half = supply/2

* tap 0 from the first edge after the pause, when the line starts empty
meas tran clock_first when v(ckin)=$&half rise=1 td=7.9n
meas tran out_first when v(cout)=$&half rise=1 td=7.9n
let coarse = vector(32)*0
let fine = vector(16)*0
let previous = out_first - clock_first

* one edge in each step, the first from 2.4 ns after the select moves, unwrapped against the tap
* before; the fine code of each bit is the tap modulo 8. 2.4 ns leaves out the edge after the one
* that clocks the flops, which can be tens of picoseconds off, and the next move at 2.42 ns can
* only be clocked by the measured edge or a later one
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let start = 11n + 2.42n*($tap - 1) + 2.4n
  if $tap = 0
    let start = 10.2n
  end
  meas tran out$tap when v(cout)=$&half rise=1 td=$&start
  let phase = out$tap - clock_first
  let delay = phase - 1n*floor((phase - previous)/1n + 0.5)
  let coarse[$tap] = delay
  let previous = delay
  let low_code = $tap - 8*floor($tap/8)
  let high_code = low_code + 8
  meas tran fa$tap when v(fa)=$&half rise=1 td=out$tap
  meas tran fb$tap when v(fb)=$&half rise=1 td=out$tap
  let fine[$&low_code] = fine[$&low_code] + (fa$tap - out$tap)/4
  let fine[$&high_code] = fine[$&high_code] + (fb$tap - out$tap)/4
end

* walked code 8 x coarse + fine, fine codes 0 to 7
let code = vector(256)*0
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4 5 6 7
    let slot = 8*$tap + $bit
    let code[$&slot] = coarse[$tap] + fine[$bit]
  end
  let tap_ps = 1e12*coarse[$tap]
  echo tap $tap delay $&tap_ps ps
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let fine_ps = 1e12*(fine[$bit] - fine[0])
  echo fine code $bit delay $&fine_ps ps over code 0
end
let step = code[1,255] - code[0,254]
let coarse_step = coarse[1,31] - coarse[0,30]
let fine_step = fine[1,7] - fine[0,6]
let deskew_step = fine[8,15] - fine[7,14]

* clk_250 periods from its first edges after reset, rising and falling, up to the end of the walk
* at 86.02 ns; sel then returns from tap 31 to 0 in one move, which is not a step of the walk.
* Each edge is looked for only while the one before lies inside the walk.
let limit = 4n - vecmax(coarse_step)
let walk_end = 11n + 2.42n*31
let short_cycles = 0
meas tran rise1 when v(clk_250)=$&half rise=1 td=11n
meas tran fall1 when v(clk_250)=$&half fall=1 td=11n
let last_rise = rise1
let last_fall = fall1
foreach edge 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  if last_rise < walk_end
    meas tran rise$edge when v(clk_250)=$&half rise=$edge td=11n
    if rise$edge < walk_end
      if rise$edge - last_rise < limit
        let short_cycles = short_cycles + 1
      end
    end
    let last_rise = rise$edge
  end
  if last_fall < walk_end
    meas tran fall$edge when v(clk_250)=$&half fall=$edge td=11n
    if fall$edge < walk_end
      if fall$edge - last_fall < limit
        let short_cycles = short_cycles + 1
      end
    end
    let last_fall = fall$edge
  end
end

let min_step_ps = 1e12*vecmin(step)
let max_step_ps = 1e12*vecmax(step)
let range_ps = 1e12*(code[255] - code[0])
let coarse_step_ps = 1e12*mean(coarse_step)
let fine_step_ps = 1e12*mean(fine_step)
let fine_ratio = mean(fine_step)/mean(coarse_step)
let deskew_min_step_ps = 1e12*vecmin(deskew_step)
let deskew_max_step_ps = 1e12*vecmax(deskew_step)
let fine0_delay_ps = 1e12*fine[0]
let tap0_delay_ps = 1e12*coarse[0]
let boundary = coarse_step - fine[7] + fine[0]
let boundary_min_ps = 1e12*vecmin(boundary)
let boundary_max_ps = 1e12*vecmax(boundary)
let coarse_min_step_ps = 1e12*vecmin(coarse_step)
let coarse_max_step_ps = 1e12*vecmax(coarse_step)
echo min_step_ps = $&min_step_ps
echo max_step_ps = $&max_step_ps
echo range_ps = $&range_ps
echo short_cycles = $&short_cycles
echo coarse_step_ps = $&coarse_step_ps
echo fine_step_ps = $&fine_step_ps
echo tap0_delay_ps = $&tap0_delay_ps
echo fine0_delay_ps = $&fine0_delay_ps
echo fine_ratio = $&fine_ratio
echo deskew_min_step_ps = $&deskew_min_step_ps
echo deskew_max_step_ps = $&deskew_max_step_ps
echo boundary_min_ps = $&boundary_min_ps
echo boundary_max_ps = $&boundary_max_ps
echo coarse_min_step_ps = $&coarse_min_step_ps
echo coarse_max_step_ps = $&coarse_max_step_ps
.endc
.end
