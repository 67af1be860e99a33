slicer clock to q, offset and trim range

.include sg13g2_stdcell.spice
.param vcm=0.6 vd=0 od=0.01
.param s6=0 s5=0 s4=0 s3=0 s2=0 s1=0 s0=0

vsupply vdd 0 {vdd}

* clock through the kit buffer chain, 1 GHz
vclksrc clk_src 0 pwl(0 0 0.5n 0 0.53n {vdd} 1n {vdd} 1.03n 0 1.5n 0 1.53n {vdd} 2n {vdd} 2.03n 0 2.5n 0 2.53n {vdd} 3n {vdd} 3.03n 0)
xclkbuf1 clk_mid clk_src vdd 0 sg13g2_inv_2
xclkbuf2 clk clk_mid vdd 0 sg13g2_inv_4
xdeserbuf deser_clk clk_src vdd 0 sg13g2_inv_2

* inputs, od changes sign at every falling clock edge
vinp inp 0 pwl(0 {vcm+vd/2+od/2} 1.1n {vcm+vd/2+od/2} 1.15n {vcm+vd/2-od/2} 2.1n {vcm+vd/2-od/2} 2.15n {vcm+vd/2+od/2})
vinn inn 0 pwl(0 {vcm-vd/2-od/2} 1.1n {vcm-vd/2-od/2} 1.15n {vcm-vd/2+od/2} 2.1n {vcm-vd/2+od/2} 2.15n {vcm-vd/2-od/2})

* trim code through kit inverters
vs6 s6b 0 {(1-s6)*vdd}
vs5 s5b 0 {(1-s5)*vdd}
vs4 s4b 0 {(1-s4)*vdd}
vs3 s3b 0 {(1-s3)*vdd}
vs2 s2b 0 {(1-s2)*vdd}
vs1 s1b 0 {(1-s1)*vdd}
vs0 s0b 0 {(1-s0)*vdd}
xt6 t6 s6b vdd 0 sg13g2_inv_1
xt5 t5 s5b vdd 0 sg13g2_inv_1
xt4 t4 s4b vdd 0 sg13g2_inv_1
xt3 t3 s3b vdd 0 sg13g2_inv_1
xt2 t2 s2b vdd 0 sg13g2_inv_1
xt1 t1 s1b vdd 0 sg13g2_inv_1
xt0 t0 s0b vdd 0 sg13g2_inv_1

xdut inp inn clk t6 t5 t4 t3 t2 t1 t0 q qb vdd 0 slicer

* next stage, one deser4 on each output
xdeser_q q deser_clk 0 dq3 dq2 dq1 dq0 vdd 0 deser4
xdeser_qb qb deser_clk 0 dqb3 dqb2 dqb1 dqb0 vdd 0 deser4

.control
set num_threads=1

* clock to q at 10 mV, both edges
tran 2p 3.2n
meas tran clk_q_rise trig v(clk) val=0.6 rise=3 targ v(q) val=0.6 rise=last
meas tran clk_q_fall trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=last
let clk_q_ps = 1e12*max(clk_q_rise, clk_q_fall)
echo "clk_q_ps = $&clk_q_ps"
setplot const

* trip point of each code, one evaluation a run, q read before the clock falls
alterparam od=0
compose codes values -63 -62 -33 -32 -31 -1 0 1 31 32 33 62 63
let offsets = vector(13)
let index = 0
while index < 13
  let code = codes[index]
  let sign = code > 0
  let rest = abs(code)
  alterparam s6 = $&sign
  let bit = floor(rest/32)
  alterparam s5 = $&bit
  let rest = rest - 32*bit
  let bit = floor(rest/16)
  alterparam s4 = $&bit
  let rest = rest - 16*bit
  let bit = floor(rest/8)
  alterparam s3 = $&bit
  let rest = rest - 8*bit
  let bit = floor(rest/4)
  alterparam s2 = $&bit
  let rest = rest - 4*bit
  let bit = floor(rest/2)
  alterparam s1 = $&bit
  let rest = rest - 2*bit
  alterparam s0 = $&rest
  let low = -0.25
  let high = 0.25
  let step = 0
  while step < 11
    let middle = (low + high)/2
    alterparam vd = $&middle
    reset
    tran 5p 1n
    let q_last = v(q)[length(v(q)) - 1]
    if q_last > 0.6
      set decided = 1
    else
      set decided = 0
    end
    set sweep = $curplot
    setplot const
    destroy $sweep
    if $decided = 1
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let offsets[index] = 1000*(low + high)/2
  let index = index + 1
end

* a trip point at the edge of the window is out of range
let offset_mv = offsets[6]
let trim_pos_mv = -offsets[12]
let trim_neg_mv = offsets[0]
let trim_step_mv = 0
foreach pair 0 2 3 4 5 6 7 8 9 11
  let gap = abs(offsets[$pair + 1] - offsets[$pair])
  if gap > trim_step_mv
    let trim_step_mv = gap
  end
end
echo "offset_mv = $&offset_mv"
echo "trim_pos_mv = $&trim_pos_mv"
echo "trim_neg_mv = $&trim_neg_mv"
echo "trim_step_mv = $&trim_step_mv"
print codes offsets
.endc

.end
