slicer offset before and after trim, tia against replica

.include sg13g2_stdcell.spice

vsupply vdd 0 {vdd}

* receive front end with the line in high impedance
xpad line vdd 0 pad_esd
xtia line tia_out vdd 0 tia
xreplica reference vdd 0 tia_replica
vshift inp reference dc 0

* clock through the kit buffer chain, one evaluation a run
vclksrc clk_src 0 pwl(0 0 0.5n 0 0.53n {vdd})
xclkbuf1 clk_mid clk_src vdd 0 sg13g2_inv_2
xclkbuf2 clk clk_mid vdd 0 sg13g2_inv_4
xdeserbuf deser_clk clk_src vdd 0 sg13g2_inv_2

* trim code through kit inverters, each driven with the complement
vs6 s6b 0 dc {vdd}
vs5 s5b 0 dc {vdd}
vs4 s4b 0 dc {vdd}
vs3 s3b 0 dc {vdd}
vs2 s2b 0 dc {vdd}
vs1 s1b 0 dc {vdd}
vs0 s0b 0 dc {vdd}
xt6 t6 s6b vdd 0 sg13g2_inv_1
xt5 t5 s5b vdd 0 sg13g2_inv_1
xt4 t4 s4b vdd 0 sg13g2_inv_1
xt3 t3 s3b vdd 0 sg13g2_inv_1
xt2 t2 s2b vdd 0 sg13g2_inv_1
xt1 t1 s1b vdd 0 sg13g2_inv_1
xt0 t0 s0b vdd 0 sg13g2_inv_1

.nodeset v(q)=0 v(qb)={vdd}

xdut inp tia_out clk t6 t5 t4 t3 t2 t1 t0 q qb vdd 0 slicer
xdeser_q q deser_clk 0 dq3 dq2 dq1 dq0 vdd 0 deser4
xdeser_qb qb deser_clk 0 dqb3 dqb2 dqb1 dqb0 vdd 0 deser4

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply = "$&supply_now"
setplot const

* trip point at code 0, a positive code lowers it
let low = -0.192
let high = 0.192
let step = 0
while step < 9
  let middle = (low + high)/2
  alter vshift dc = $&middle
  tran 20p 1n
  let q_last = v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]
  if q_last > 0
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
let untrimmed_mv = abs(500*(low + high))
echo "untrimmed_mv = $&untrimmed_mv"

* code search at the replica level
alter vshift dc = 0
let code_low = -64
let code_high = 64
let round = 0
while round < 7
  let code = floor((code_low + code_high)/2)
  let sign = code > 0
  let level = (1 - sign)*$supply
  alter vs6 dc = $&level
  let rest = abs(code)
  foreach k 5 4 3 2 1 0
    let weight = 2^$k
    let bit = floor(rest/weight)
    let rest = rest - weight*bit
    let level = (1 - bit)*$supply
    alter vs$k dc = $&level
  end
  tran 20p 1n
  let q_last = v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]
  if q_last > 0
    set decided = 1
  else
    set decided = 0
  end
  set sweep = $curplot
  setplot const
  destroy $sweep
  if $decided = 1
    let code_high = code
  else
    let code_low = code
  end
  let round = round + 1
end

* residual at the two codes beside the boundary, the smaller is kept
* a search pinned at a window edge gives 16 mV, which fails the row
let residual_mv = 1000
let trim_code = 0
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
  let level = (1 - sign)*$supply
  alter vs6 dc = $&level
  let rest = abs(code)
  foreach k 5 4 3 2 1 0
    let weight = 2^$k
    let bit = floor(rest/weight)
    let rest = rest - weight*bit
    let level = (1 - bit)*$supply
    alter vs$k dc = $&level
  end
  let low = -0.016
  let high = 0.016
  let step = 0
  while step < 6
    let middle = (low + high)/2
    alter vshift dc = $&middle
    tran 20p 1n
    let q_last = v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]
    if q_last > 0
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
