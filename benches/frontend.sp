front end input impedance: the drawn tia with its replica, both slicers and the block's own wiring
.include sg13g2_stdcell.spice

vdd_block vdd 0 {vdd}

* slicer clocks held in reset and trims at code 0, through kit inverters
vhold hold 0 {vdd}
xclk_low clk_low hold vdd 0 sg13g2_inv_1
xtrim_low trim_low hold vdd 0 sg13g2_inv_1

* current drive into the tia input, no pad, so the block alone sets the figure
iin 0 in dc 0 ac 1
xdut in tia_out ref clk_low clk_low
+ trim_low trim_low trim_low trim_low trim_low trim_low trim_low
+ trim_low trim_low trim_low trim_low trim_low trim_low trim_low
+ q_even qb_even q_odd qb_odd vdd 0 rx_frontend

* next stage, a deser4 on each slicer output
xdeser_qe q_even clk_low 0 dqe3 dqe2 dqe1 dqe0 vdd 0 deser4
xdeser_qbe qb_even clk_low 0 dqbe3 dqbe2 dqbe1 dqbe0 vdd 0 deser4
xdeser_qo q_odd clk_low 0 dqo3 dqo2 dqo1 dqo0 vdd 0 deser4
xdeser_qbo qb_odd clk_low 0 dqbo3 dqbo2 dqbo1 dqbo0 vdd 0 deser4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

op
let bias_ma = -i(vdd_block) * 1e3
let offset_mv = abs(v(tia_out) - v(ref)) * 1e3
print bias_ma offset_mv

ac dec 50 1e6 1e10
let zin = mag(v(in))
wrdata frontend_zin.txt zin

rusage elapsed
.endc

.end
