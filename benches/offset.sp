slicer offset before and after trim, tia against replica

.include sg13g2_stdcell.spice
.param vd=0
.param s6=0 s5=0 s4=0 s3=0 s2=0 s1=0 s0=0

vsupply vdd 0 {vdd}

* receive front end with the line in high impedance
xpad line vdd 0 pad_esd
xtia line tia_out vdd 0 tia
xreplica reference vdd 0 tia_replica
vshift inp reference {vd}

* clock through the kit buffer chain, one evaluation a run
vclksrc clk_src 0 pwl(0 0 0.5n 0 0.53n {vdd})
xclkbuf1 clk_mid clk_src vdd 0 sg13g2_inv_2
xclkbuf2 clk clk_mid vdd 0 sg13g2_inv_4
xdeserbuf deser_clk clk_src vdd 0 sg13g2_inv_2

* trim code through kit inverters, complement driven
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

xdut inp tia_out clk t6 t5 t4 t3 t2 t1 t0 q qb vdd 0 slicer
xdeser_q q deser_clk 0 dq3 dq2 dq1 dq0 vdd 0 deser4
xdeser_qb qb deser_clk 0 dqb3 dqb2 dqb1 dqb0 vdd 0 deser4

.control
set num_threads=1
setplot const

* code: signed magnitude, trim[6] the sign
let code = 0
let low = -0.128
let high = 0.128
let span = 8
let result = 0

* trip point at code 0
let step = 0
while step < span
  let middle = (low + high)/2
  alterparam vd = $&middle
  reset
  tran 5p 1n
  meas tran q_end find v(q) at=0.98n
  let decision = q_end > 0.6
  set sweep = $curplot
  setplot const
  destroy $sweep
  if decision
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let untrimmed_mv = abs(500*(low + high))
echo "untrimmed_mv = $&untrimmed_mv"

* trim search at vd = 0, a higher code lowers the trip point
alterparam vd = 0
let code_low = -64
let code_high = 64
let step = 0
while step < 7
  let code = floor((code_low + code_high)/2)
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
  reset
  tran 5p 1n
  meas tran q_code find v(q) at=0.98n
  let decision = q_code > 0.6
  set sweep = $curplot
  setplot const
  destroy $sweep
  if decision
    let code_high = code
  else
    let code_low = code
  end
  let step = step + 1
end

* residual at both codes beside the boundary
let residual_mv = 1000
foreach side 0 1
  if $side = 0
    let code = code_low
  else
    let code = code_high
  end
  if code < -63
    let code = -63
  end
  if code > 63
    let code = 63
  end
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
  let low = -0.016
  let high = 0.016
  let step = 0
  while step < 6
    let middle = (low + high)/2
    alterparam vd = $&middle
    reset
    tran 5p 1n
    meas tran q_fine find v(q) at=0.98n
    let decision = q_fine > 0.6
    set sweep = $curplot
    setplot const
    destroy $sweep
    if decision
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let residual = abs(500*(low + high))
  if residual < residual_mv
    let residual_mv = residual
    let trim_code = code
  end
end
echo "residual_mv = $&residual_mv"
echo "trim_code = $&trim_code"
.endc

.end
