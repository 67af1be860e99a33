slicer trim range at codes -63 and +63

.include sg13g2_stdcell.spice
.include ../spice/clock_split.spice
.param vcm=0.6 od=0 force=0
.csparam supply = {vdd}

vsupply vdd 0 {vdd}

* clock and inputs as in the slicer bench, od held at zero
vclksrc clk_src 0 pwl(0 0 0.1n 0 0.13n {vdd} 0.6n {vdd} 0.63n 0 1.1n 0 1.13n {vdd} 1.6n {vdd} 1.63n 0 2.1n 0 2.13n {vdd} 2.6n {vdd} 2.63n 0)
xsplit clk_src clk clkb clk_mid vdd 0 clock_split
xdeserbuf deser_clk clk_src vdd 0 sg13g2_inv_2

vinp inp_base 0 pwl(0 {vcm+od/2} 0.7n {vcm+od/2} 0.75n {vcm-od/2} 1.7n {vcm-od/2} 1.75n {vcm+od/2})
vinn inn_base 0 pwl(0 {vcm-od/2} 0.7n {vcm-od/2} 0.75n {vcm+od/2} 1.7n {vcm+od/2} 1.75n {vcm-od/2})
vforce_p inp_held inp_base pwl(0 {force} 0.7n {force} 0.75n 0)
vshift_p inp inp_held dc 0
vshift_n inn inn_base dc 0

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

* plain Newton is skipped, because every operating point of this deck failed its 100 steps and
* converged by gmin stepping, which starts from zero
.option noopiter

xdut inp inn clk t6 t5 t4 t3 t2 t1 t0 q qb vdd 0 slicer

* next stage, one deser4 on each output
xdeser_q q deser_clk 0 dq3 dq2 dq1 dq0 vdd 0 deser4
xdeser_qb qb deser_clk 0 dqb3 dqb2 dqb1 dqb0 vdd 0 deser4

.control
set num_threads=1
save v(q) v(qb)

* trip point of each code over the whole window, one evaluation a run, read before the clock falls
let trips = vector(2)
let index = 0
foreach entry -63 63
  let code = $entry
  let sign = code gt 0
  let level = (1 - sign)*supply
  alter vs6 dc = $&level
  let rest = abs(code)
  foreach k 5 4 3 2 1 0
    let weight = 2^$k
    let bit = floor(rest/weight)
    let rest = rest - weight*bit
    let level = (1 - bit)*supply
    alter vs$k dc = $&level
  end

  let low = -0.256
  let high = 0.256
  let step = 0
  while step lt 10
    let middle = (low + high)/2
    let half = middle/2
    alter vshift_p dc = $&half
    let half = -middle/2
    alter vshift_n dc = $&half
    * the 20 ps cap is given, because ngspice caps a 0.6 ns run at 12 ps by default
    tran 20p 0.6n 0 20p
    let q_last = v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]
    if q_last gt 0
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
  let trips[index] = 1000*(low + high)/2
  let index = index + 1
end

* a trip point at a window edge is out of range
let trim_neg_mv = trips[0]
let trim_pos_mv = -trips[1]
echo "trim_pos_mv = $&trim_pos_mv"
echo "trim_neg_mv = $&trim_neg_mv"
print trips

rusage time
.endc

.end
