slicer clock to q, offset, trim step and memory

.include sg13g2_stdcell.spice
.include ../spice/clock_split.spice
.param vcm=0.6 od=0.01 force=0

vsupply vdd 0 {vdd}

* clock through the split of rx_bit, 1 GHz
* The first edge comes 0.1 ns after the operating point, because every run starts from rest and
* the circuit does not move before that edge.
vclksrc clk_src 0 pwl(0 0 0.1n 0 0.13n {vdd} 0.6n {vdd} 0.63n 0 1.1n 0 1.13n {vdd} 1.6n {vdd} 1.63n 0 2.1n 0 2.13n {vdd} 2.6n {vdd} 2.63n 0)
xsplit clk_src clk clkb clk_mid vdd 0 clock_split
xdeserbuf deser_clk clk_src vdd 0 sg13g2_inv_2

* inputs, od changes sign at every falling clock edge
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
save v(q) v(qb) v(clk) v(vdd)

* clock to q at 10 mV, both edges
tran 2p 2.8n
meas tran clk_q_rise trig v(clk) val=0.6 rise=3 targ v(q) val=0.6 rise=last
meas tran clk_q_fall trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=last
let clk_q_ps = 1e12*max(clk_q_rise, clk_q_fall)
echo "clk_q_ps = $&clk_q_ps"
let supply_now = v(vdd)[0]
set supply = "$&supply_now"
setplot const

* trip point of each code, one evaluation a run, read before the clock falls
alterparam od=0
reset
let offsets = vector(11)
compose anchor values 1 0 1 0 0 1 0 1 0 1 0
let index = 0
foreach entry -32 -31 -1 0 1 7 8 15 16 31 32
  let code = $entry
  let sign = code gt 0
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

* anchors search the whole window, the next code searches near its neighbour
  if anchor[index] gt 0
    let low = -0.256
    let high = 0.256
    let steps = 10
  else
    let low = offsets[index - 1]/1000 - 0.016
    let high = offsets[index - 1]/1000 + 0.016
    let steps = 6
  end
  let step = 0
  while step lt steps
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
  let offsets[index] = 1000*(low + high)/2
  let index = index + 1
end

* a trip point at a window edge is out of range and shows as a large step
let offset_mv = offsets[3]
let trim_step_mv = 0
foreach pair 0 2 3 5 7 9
  let gap = abs(offsets[$pair + 1] - offsets[$pair])
  if gap gt trim_step_mv
    let trim_step_mv = gap
  end
end
echo "offset_mv = $&offset_mv"
echo "trim_step_mv = $&trim_step_mv"
print offsets

* memory: trip point at code 0 after a forced high and after a forced low decision
* a 5 ps step limit, because the 20 ps step moved the memory of an earlier cut by 0.25 mV
let memory_window = 0.008
let memory_trips = vector(2)
let memory_first = 0*vector(2)
let memory_index = 0
foreach forced 0.05 -0.05
  alterparam force=$forced
  let sense = $forced
  reset
  foreach k 6 5 4 3 2 1 0
    alter vs$k dc = $supply
  end
  let low = offsets[3]/1000 - memory_window
  let high = offsets[3]/1000 + memory_window
  let step = 0
  while step lt 7
    let middle = (low + high)/2
    let half = middle/2
    alter vshift_p dc = $&half
    let half = -middle/2
    alter vshift_n dc = $&half
    tran 5p 1.6n 0 5p
    meas tran first_q find v(q) at=0.6n
    meas tran first_qb find v(qb) at=0.6n
    let first = first_q - first_qb
    if first*sense lt 0
      set wrong = 1
    else
      set wrong = 0
    end
    let q_last = v(q)[length(v(q)) - 1] - v(qb)[length(v(qb)) - 1]
    if q_last gt 0
      set decided = 1
    else
      set decided = 0
    end
    set sweep = $curplot
    setplot const
    destroy $sweep
    if $wrong = 1
      let memory_first[memory_index] = 1
    end
    if $decided = 1
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let memory_trips[memory_index] = 1000*(low + high)/2
  let memory_index = memory_index + 1
end
print memory_trips

* no figure when a forced decision went the other way
if memory_first[0] + memory_first[1] eq 0
  let memory_mv = abs(memory_trips[0] - memory_trips[1])
  echo "memory_mv = $&memory_mv"
end

rusage elapsed
.endc

.end
