delay line walk: every coarse tap on a running 1 GHz clock, fine codes 0 to 7 on eight bits
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdd 0 {vdd}

* four edges to load the select flops, a pause to empty the line, then 1 GHz
vck ck0 0 pwl(0 0 1n 0 1.03n {vdd} 1.5n {vdd} 1.53n 0 2n 0 2.03n {vdd} 2.5n {vdd} 2.53n 0
+ 3n 0 3.03n {vdd} 3.5n {vdd} 3.53n 0 4n 0 4.03n {vdd} 4.5n {vdd} 4.53n 0
+ 8n 0 8.03n {vdd} 8.5n {vdd} 8.53n 0 9n 0) r=8n
xck1 ck1 ck0 vdd 0 sg13g2_inv_1
xck2 ckin ck1 vdd 0 sg13g2_inv_4

* coarse tap walked one step a clk_250 cycle (4.02 ns) through register inverters
vsel0 nsel0 0 pulse({vdd} 0 14n 30p 30p 3.99n 8.04n)
vsel1 nsel1 0 pulse({vdd} 0 18.02n 30p 30p 8.01n 16.08n)
vsel2 nsel2 0 pulse({vdd} 0 26.06n 30p 30p 16.05n 32.16n)
vsel3 nsel3 0 pulse({vdd} 0 42.14n 30p 30p 32.13n 64.32n)
vsel4 nsel4 0 pulse({vdd} 0 74.3n 30p 30p 64.29n 128.64n)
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

* eight bits at codes 0 to 7, the other eight fine inputs as their gate capacitance
xf0 cout f0 low low low low vdd 0 delay_fine
xf1 cout f1 low low low high vdd 0 delay_fine
xf2 cout f2 low low high low vdd 0 delay_fine
xf3 cout f3 low low high high vdd 0 delay_fine
xf4 cout f4 low high low low vdd 0 delay_fine
xf5 cout f5 low high low high vdd 0 delay_fine
xf6 cout f6 low high high low vdd 0 delay_fine
xf7 cout f7 low high high high vdd 0 delay_fine
cfine cout 0 24f
* clock splitters, slicer (40 fF) and deser4 (15 fF) clock inputs as capacitors
xe0a e0a f0 vdd 0 sg13g2_inv_4
xe0b ce0 e0a vdd 0 sg13g2_inv_8
xo0 co0 f0 vdd 0 sg13g2_inv_4
cce0 ce0 0 55f
cco0 co0 0 55f
xe1a e1a f1 vdd 0 sg13g2_inv_4
xe1b ce1 e1a vdd 0 sg13g2_inv_8
xo1 co1 f1 vdd 0 sg13g2_inv_4
cce1 ce1 0 55f
cco1 co1 0 55f
xe2a e2a f2 vdd 0 sg13g2_inv_4
xe2b ce2 e2a vdd 0 sg13g2_inv_8
xo2 co2 f2 vdd 0 sg13g2_inv_4
cce2 ce2 0 55f
cco2 co2 0 55f
xe3a e3a f3 vdd 0 sg13g2_inv_4
xe3b ce3 e3a vdd 0 sg13g2_inv_8
xo3 co3 f3 vdd 0 sg13g2_inv_4
cce3 ce3 0 55f
cco3 co3 0 55f
xe4a e4a f4 vdd 0 sg13g2_inv_4
xe4b ce4 e4a vdd 0 sg13g2_inv_8
xo4 co4 f4 vdd 0 sg13g2_inv_4
cce4 ce4 0 55f
cco4 co4 0 55f
xe5a e5a f5 vdd 0 sg13g2_inv_4
xe5b ce5 e5a vdd 0 sg13g2_inv_8
xo5 co5 f5 vdd 0 sg13g2_inv_4
cce5 ce5 0 55f
cco5 co5 0 55f
xe6a e6a f6 vdd 0 sg13g2_inv_4
xe6b ce6 e6a vdd 0 sg13g2_inv_8
xo6 co6 f6 vdd 0 sg13g2_inv_4
cce6 ce6 0 55f
cco6 co6 0 55f
xe7a e7a f7 vdd 0 sg13g2_inv_4
xe7b ce7 e7a vdd 0 sg13g2_inv_8
xo7 co7 f7 vdd 0 sg13g2_inv_4
cce7 ce7 0 55f
cco7 co7 0 55f


.control
set num_threads=1
save v(vdd) v(ckin) v(cout) v(clk_250) v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
tran 10p 142.7n
meas tran supply avg v(vdd) from=1n to=2n
let half = supply/2

* tap 0 from the first edge after the pause, when the line starts empty
meas tran clock_first when v(ckin)=$&half rise=1 td=7.9n
meas tran out_first when v(cout)=$&half rise=1 td=7.9n
let coarse = vector(32)*0
let fine = vector(8)*0
let previous = out_first - clock_first

* two edges late in each step, past the first edge after the select moves, each unwrapped
* against the one before
foreach item 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let tap = floor($item/2)
  let edge = $item - 2*tap + 1
  let start = 14n + 4.02n*(tap - 1) + 2.4n
  if tap = 0
    let start = 10.2n
  end
  meas tran out$item when v(cout)=$&half rise=$&edge td=$&start
  let phase = out$item - clock_first
  let delay = phase - 1n*floor((phase - previous)/1n + 0.5)
  let coarse[$&tap] = coarse[$&tap] + delay/2
  let previous = delay
  foreach bit 0 1 2 3 4 5 6 7
    meas tran fine$bit$item when v(f$bit)=$&half rise=1 td=out$item
    let fine[$bit] = fine[$bit] + (fine$bit$item - out$item)/64
  end
end

* walked code 8 x coarse + fine
let code = vector(256)*0
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach bit 0 1 2 3 4 5 6 7
    let slot = 8*$tap + $bit
    let code[$&slot] = coarse[$tap] + fine[$bit]
  end
  let tap_ps = 1e12*coarse[$tap]
  echo tap $tap delay $&tap_ps ps
end
let step = code[1,255] - code[0,254]
let coarse_step = coarse[1,31] - coarse[0,30]
let fine_step = fine[1,7] - fine[0,6]

* clk_250 periods after reset, rising and falling
let limit = 4n - vecmax(coarse_step)
let short_cycles = 0
meas tran rise1 when v(clk_250)=$&half rise=1 td=20n
meas tran fall1 when v(clk_250)=$&half fall=1 td=20n
let last_rise = rise1
let last_fall = fall1
foreach edge 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
  meas tran rise$edge when v(clk_250)=$&half rise=$edge td=20n
  meas tran fall$edge when v(clk_250)=$&half fall=$edge td=20n
  if rise$edge - last_rise < limit
    let short_cycles = short_cycles + 1
  end
  if fall$edge - last_fall < limit
    let short_cycles = short_cycles + 1
  end
  let last_rise = rise$edge
  let last_fall = fall$edge
end

let min_step_ps = 1e12*vecmin(step)
let max_step_ps = 1e12*vecmax(step)
let range_ps = 1e12*(code[255] - code[0])
let coarse_step_ps = 1e12*mean(coarse_step)
let fine_step_ps = 1e12*mean(fine_step)
let tap0_delay_ps = 1e12*coarse[0]
let boundary = coarse_step - fine[7] + fine[0]
let boundary_step_ps = 1e12*vecmin(boundary)
echo min_step_ps = $&min_step_ps
echo max_step_ps = $&max_step_ps
echo range_ps = $&range_ps
echo short_cycles = $&short_cycles
echo coarse_step_ps = $&coarse_step_ps
echo fine_step_ps = $&fine_step_ps
echo tap0_delay_ps = $&tap0_delay_ps
echo smallest boundary step $&boundary_step_ps ps
.endc
.end
