Receive clock path
==================

Design
------

The clock TIA output (about 0.6 V, ±250 mV, 1 GHz) is squared by clk_buffer, delayed by the
shared delay_coarse and by one delay_fine for each bit.

clk_buffer couples the input through a 100 fF cap_cmim onto the first of two squaring inverters.
That node is biased through a 50 kohm rppd from vb. A five-transistor OTA compares the RC averages
(20 kohm and 1 pF) of clk and clkb and drives vb, which carries 3.8 pF and sets the loop's
dominant pole. Its input pair is 8 um by 2 um to keep its offset low. Its tail mirrors a quarter
of the bias branch (1.7 uA at typ), which puts the loop's crossover well below the averagers'
pole, so the loop settles without ringing. The mirror load is 1 um by 2 um, so that at this
current the diode node mir sits within 90 mV of vb at every corner and the two drains of the pair
see nearly the same voltage. A 400 kohm rppd from vb to a self-biased replica of the first
squarer gives the OTA a DC gain of about 9 and rests vb at the squarer's trip point, so the
corrector has one DC solution and starts balanced.

delay_coarse is a line of 64 inverters (1 um nmos, 2 um pmos, two fingers) with a dummy inverter
on the last tap. Tap k is taken at the first inverter of pair k (node u_k) by a tap buffer (1 um
nmos, 2 um pmos), so every line node carries the same load whichever tap is selected. sel[4:0] is
converted to Gray code by transmission-gate xors and retimed by five static flip-flops clocked
from out through two inverters. The master's feedback passes a transmission gate that is off while
the master is transparent, so the write never fights the keeper. The 32:1 mux is a
transmission-gate tree with the leaves in Gray order (leaf p carries the tap whose Gray code is
p), so one Gray bit moves the selection to an adjacent tap, and every tap reaches out through five
gates and the same nodes. Repeater inverters after the second and the fourth level keep the tree
at full swing at 1 GHz. The select lines of the first two levels are driven by inverters of 16 um
pmos and 8 um nmos behind a predriver of 4 um and 2 um, and those of the other three levels by
inverters of 4 um and 2 um behind the flops, so the tap and repeater edges that couple into the
gates of the tree hardly move them. Two inverters restore the edge and drive the output. The cell
holds 466 devices.

delay_fine contains an input buffer, two switched stages, a line inverter, a stage of two line
inverters and an output inverter that drives the clock splitters. The switched stages (x1 and x2)
are copies of the coarse line's inverter, and the stages after them load each switched node as the
line loads its own nodes. Bit b of code switches 2^b unit loads onto x1 and as many onto x2. A
unit load is an inverter of 0.4 um nmos and 0.8 um pmos (0.8 of a line finger) with its input on
the switched node and its output open, whose sources reach the rails through a footer (0.5 um) and
a header (1 um) driven by the code bit and its complement. A unit that is switched off keeps its
gate on the node, but its sources float and it draws little channel charge, so the step is the
gate charge of the same devices that load the line. Because each bit loads one node that rises and
one that falls, both clock edges move by the same amount. The cell holds 52 devices.

Each bit splits the output of its delay_fine (clk_fine) into clk for the even slicer and clkb
for the odd one in clock_split, a hand-written subcircuit of rx_bit. clk passes two inverters,
and clkb passes an always-on transmission gate and an inverter, so both slicers' rising edges come
from equal pmos drivers (8 um, 4 um nmos) into equal loads. The first inverter of clk (4.8 um and
2.4 um) is sized against the gate (2.2 um nmos and pmos), so that its output clk_mid switches with
the gate's output clkb_mid at every corner. word_retime is clocked from clk_mid as before, and
clkb_mid carries a copy of its clock input. A weak cross-coupled pair (1 um and 0.5 um) between
clk_mid and clkb_mid pulls the two middle crossings together.

| cell | ports |
|---|---|
| clk_buffer | in clk clkb vdd vss |
| delay_coarse | in out sel[4] sel[3] sel[2] sel[1] sel[0] vdd vss |
| delay_fine | in out code[3] code[2] code[1] code[0] vdd vss |
| clock_split | clk_fine clk clkb clk_mid vdd vss |

The three cells are non-inverting from in to clk or out. code and sel are active high at the
cell pins. clock_split is non-inverting from clk_fine to clk and inverting to clkb and clk_mid.

Results
-------

The duty error is the high time of clk less 500 ps at typ with the 1 GHz sine behind 200 ohm.
The input carried a 20 mV second harmonic in phase with the crossings, which shifts both
crossings as a 20 mV offset would and survives the coupling capacitor. These two cases were run on
the first corrector (input pair 2 um by 0.5 um, 2 pF on vb, 100 kohm loop resistor).

| case | duty error (ps) |
|---|---|
| loop closed, 400 ns | 0.3 |
| loop open (vb held at its quiescent 617 mV in a copy of the netlist), 100 ns | 20.3 |

Duty error over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The clock_duty testbench drives the clock pad through 200 ohm with a 1 GHz sine of 0.28 V and a
20 mV second harmonic in phase with the crossings, which makes the source's high time 518 ps.
The pad carries the line's 98 fF pad capacitance and pad_esd, and the clock TIA's output swings
506 mV peak to peak at typ. clk_buffer drives the input of delay_coarse on clk (its first line
inverter, with the second line inverter and the tap 0 buffer as that inverter's load) and the
dummy sg13g2_inv_2 on clkb, as in rx_clock. The rest of the path to the slicers lies outside the
loop and is left out, because the loop needs 400 ns to settle. A hand-run deck of the whole path
from the pad to both slicers took 375 CPU seconds for 30 ns at a 10 ps maximum step, while this
testbench takes 60 to 90 CPU seconds for its 400 ns at a 20 ps maximum step.

The operating point is solved with vb, avgp and avgn held at half the supply, and the three nodes
are free from time 0. Without mismatch the duty error of the present loop is -19 to -25 ps at
38 ns and settles with one overshoot (3.0 ps at typ, 1.3 ps at slow, 6.7 ps at fast). It stays
within 0.5 ps of its final value from 213 ns at typ and 288 ns at slow, and vb stays within
0.25 mV from 263 ns at fast (attempt 3 in the design notes). The duty error is the mean high time
of clk_square less 500 ps over the ten periods from 388 ns. The drift is the change of that mean from the ten periods 50 ns earlier,
so a loop that is still settling shows as drift. In a 300 ns copy at typ, a 20 ps maximum step
read 0.46 ps below a 5 ps step at 22 % of its CPU time. With the loop settled, the ten-period
mean still scatters by 0.1 to 0.3 ps (one sigma) from window to window at that step.

The duty error over 30 fixed-seed mismatch samples at each corner, on the schematic with
estimated wire loads, comes from `make duty-mismatch`. The target runs
`signoff sim -j 1 --out build/duty_mismatch/CORNER signoff/tram_line.toml clock_duty --corner
CORNER --samples 30` at typ, slow and fast in turn, one ngspice run at a time, and
`python -m tramline.duty` then reads the 90 run logs. The worst is the sample with the largest
magnitude, and mean and sigma are taken over the signed errors. Seed k serves sample k at every
corner. The figures below are those of the present clk_buffer (attempt 3 in the design notes).

| corner | samples run | worst (ps) | worst sample | mean (ps) | sigma (ps) | worst drift (ps) | failed runs | attempt 2: samples, worst, mean, sigma, worst drift (ps) |
|---|---|---|---|---|---|---|---|---|
| typ | 26 | 5.33 | 13 | 0.83 | 1.62 | 0.60 | 0 | 12, 4.29, -0.60, 2.04, 2.36 |
| slow | 25 | 5.66 | 13 | -0.38 | 2.13 | -0.63 | 0 | 30, -7.08, -2.69, 2.33, -1.45 |
| fast | 24 | 4.48 | 13 | 1.32 | 1.37 | 1.00 | 0 | 30, -6.26, -2.13, 2.01, -8.38 |

The runs were stopped at the report deadline, so samples 27 to 30 at typ, 26 to 30 at slow and
25 to 30 at fast are missing. The worst sample is 13 at every corner. The mean follows the runs
without mismatch (0.53, -0.35 and 1.18 ps), and the worst drift is 1.00 ps, at fast.

Path to the slicers
~~~~~~~~~~~~~~~~~~~

The clock_duty testbench ends at clk_square. Between it and the slicers' clock pins lie tap 31 of
delay_coarse at most (62 line inverters, the tap buffer and the mux), the spine driver and spine,
delay_fine and the split, none of which the corrector sees. Their duty error adds to the figures
above unchanged. It was not run over mismatch, because a run of that path costs about 12 CPU
seconds a simulated nanosecond.

The clock_chain testbench drives that path from kit inverters in place of clk_buffer: coarse tap
31, the spines as rx_clock has them, the lane bit's delay_fine at code 15, clock_split, both
slicers deciding a fixed input, and the deser4 clock pins as 12 fF. Each figure is the mean of ten
periods. coarse_added_ps is the high time at the spine's end less that of the input, and
fine_added_ps the high time at clk_fine less that at the spine's end. pin_added_ps is the high time
at the even slicer's pin less that of the input. even_odd_added_ps is the spacing from the even
pin's rising edge to the odd pin's less the input's high time, and split_added_ps the same spacing
less the high time of clk_fine. Results of `signoff sim -j 1 --out build/chain/CORNER
signoff/tram_line.toml clock_chain --corner CORNER`, one run a corner without mismatch, on the
schematic with estimated wire loads:

| figure (ps) | typ | slow | fast |
|---|---|---|---|
| coarse_added_ps | 8.1 | -28.3 | -8.7 |
| fine_added_ps | -11.4 | -17.3 | -5.5 |
| pin_added_ps | 9.6 | -26.5 | -4.7 |
| even_odd_added_ps | -3.1 | -46.5 | -12.9 |
| split_added_ps | 0.2 | -0.9 | 1.3 |

Without any mismatch the path after clk_buffer puts the odd slicer's edge 46.5 ps early at slow
and 12.9 ps early at fast, outside the 10 ps either way of the timing budget, and the corrector
cannot see it. clock_split itself adds less than 1.3 ps. The loss arises in delay_coarse and in
delay_fine (stages below), and the lane's aperture run gave -48.4 ps at slow at the slicers
(model notes, design notes) with the previous split. Sizing inside clk_buffer cannot remove it.
The corrector would have to compare the averages of the bit's own clk and clkb, or the path would
need a trim.

The high time along the path was measured in a copy of the clock_chain run deck of each corner
with the inner nodes saved (`ngspice -b run.sp` in build/stages/CORNER, schematic). Each figure is
the mean over the same ten periods, taken in the phase of the clock, so an inverting node gives
1000 ps less its own high time. The change is that from the node above.

| node | stage | typ (ps) | change | slow (ps) | change | fast (ps) | change |
|---|---|---|---|---|---|---|---|
| clk_square | input | 510.8 | | 511.6 | | 506.4 | |
| u0 | first line inverter | 509.5 | -1.4 | 507.9 | -3.7 | 504.3 | -2.1 |
| u8 | line | 511.8 | 2.4 | 501.8 | -6.1 | 502.1 | -2.2 |
| u16 | line | 514.1 | 2.3 | 495.8 | -6.0 | 500.0 | -2.1 |
| u24 | line | 517.6 | 3.5 | 489.5 | -6.3 | 497.9 | -2.0 |
| u31 | line | 519.9 | 2.3 | 484.5 | -5.0 | 496.0 | -1.9 |
| tap31 | tap buffer | 523.0 | 3.1 | 487.8 | 3.3 | 498.5 | 2.5 |
| ma8 | first mux level | 522.3 | -0.8 | 487.6 | -0.2 | 499.1 | 0.6 |
| mb4 | second mux level | 519.2 | -3.1 | 484.0 | -3.6 | 498.1 | -1.0 |
| nb4 | repeater | 508.1 | -11.1 | 470.0 | -14.0 | 490.4 | -7.7 |
| mc2 | third mux level | 507.7 | -0.3 | 467.9 | -2.1 | 489.8 | -0.7 |
| md1 | fourth mux level | 510.1 | 2.3 | 471.5 | 3.7 | 490.6 | 0.8 |
| nd1 | repeater | 520.9 | 10.9 | 485.1 | 13.6 | 498.4 | 7.8 |
| mux | fifth mux level | 519.4 | -1.6 | 483.4 | -1.7 | 497.5 | -0.9 |
| ob | output restore | 514.1 | -5.3 | 477.1 | -6.3 | 493.2 | -4.2 |
| out | output restore | 517.4 | 3.3 | 480.7 | 3.6 | 496.6 | 3.4 |
| net1 | buf_16, first stage | 520.5 | 3.1 | 484.2 | 3.5 | 498.4 | 1.8 |
| clk_coarse_root | buf_16, output | 519.0 | -1.5 | 483.4 | -0.8 | 497.8 | -0.6 |
| clk_coarse | far end of the spine | 518.9 | -0.1 | 483.3 | -0.1 | 497.7 | -0.1 |
| x0 | delay_fine input buffer | 510.0 | -9.0 | 470.2 | -13.2 | 491.4 | -6.3 |
| x1 | first switched stage | 512.8 | 2.8 | 477.1 | 6.9 | 495.4 | 4.1 |
| x2 | second switched stage | 505.4 | -7.4 | 467.0 | -10.1 | 490.6 | -4.8 |
| x3 | line inverter | 512.2 | 6.9 | 473.1 | 6.1 | 495.7 | 5.1 |
| x4 | line inverter | 509.3 | -2.9 | 468.3 | -4.8 | 492.4 | -3.4 |
| clk_fine | output inverter | 507.5 | -1.8 | 466.0 | -2.3 | 492.2 | -0.2 |

At slow the line loses 27 ps from clk_square to u31, a steady 0.76 ps for every pair of inverters,
and delay_fine 17 ps, of which the input buffer gives 13 ps. The two repeaters of the mux tree move
the high time by 14 ps each, in opposite directions, and cancel. Every inverter that takes a slow
edge (the repeaters, x0 behind the spine, the stages behind the switched nodes) lengthens its own
high output, which fits a trip point above mid-rail (at slow the line's falling edges take 41 ps
from 80 to 20 % against 39 ps for its rising edges).
In the line the u nodes carry the tap buffers and the t nodes do not, so the two inverters of a
pair differ in load and their rise-fall differences no longer cancel. That drift changes sign
with the corner (0.33 ps a pair at typ, -0.76 at slow, -0.27 at fast), so no P/N ratio of the line
removes it at all three corners. A copy of the tap buffer's gate on every t node would remove it,
but it lengthens every tap, while the step across a coarse boundary already reaches 16.6 ps of its
20 ps at slow, so it would move the delay rows. The input buffer of delay_fine is the largest single stage, but it gives at most 13 of the
46.5 ps at slow, so no change was made to delay_coarse or delay_fine.

Delay walk
~~~~~~~~~~

The delay testbench drives delay_coarse from a kit inverter chain at 1 GHz and walks sel one tap
every 3.42 ns from 0 to 31 through kit inverters, with div4 clocked from out. Two delay_fine
copies load out and drive the previous clock split (sg13g2_inv_4 and sg13g2_inv_8), which the
bench keeps until it is rerun on clock_split, with the slicer (40 fF) and deser4 (15 fF) clock
inputs as capacitors. Their codes follow the tap modulo 8,
0 to 7 on one copy and 8 to 15 on the other, and move 1 ns after sel. The other fourteen fine
inputs are a 42 fF capacitor. Each tap's delay is taken from the first rising edge of out 2.4 ns
after its select moves, and each fine delay is the mean over the four taps that carry its code.
The walked code is 8 x coarse + fine, and a clk_250 cycle counts as short when a rising or falling
interval is below 4 ns less the largest coarse step. The bench prints the CPU seconds of its
transient (ngspice `rusage time`).

The step across a coarse boundary is the tap step less seven fine steps. It stays inside 0 to
20 ps at every corner only when the taps are equal to a few picoseconds and the fine-to-tap ratio
lies between 0.11 and 0.143.

Results of `signoff sim signoff/tram_line.toml delay --corner CORNER` on the schematic with
estimated wire loads. The crossed corners are `--corner slow --at temp=-40` (ss, 1.14 V, -40 C)
and `--corner fast --at temp=125 --at vdd=1.14` (ff, 1.14 V, 125 C). `--at` sets deck parameters
only and refuses res and cap, so the two corners of transistors against passives (ss, 1.14 V,
125 C with best-case resistors and capacitors, and ff, 1.26 V, -40 C with worst-case ones) were
run as corners added to a copy of the configuration. The delay path holds no kit resistor or
capacitor, and those two corners repeat slow and fast. even_odd and odd_even are the mean coarse
steps from an even tap to the next odd tap and back, computed from the tap delays below.
fine_ratio is the mean fine step over the mean tap step, and the boundary figures are the smallest
and largest walked steps across a tap boundary. cpu_s is the CPU time that ngspice reports for the
transient.

| figure | typ | slow | fast | ss, -40 C | ff, 1.14 V, 125 C | slow, best passives | fast, worst passives |
|---|---|---|---|---|---|---|---|
| min_step_ps | 6.0 | 9.3 | 2.9 | 5.4 | 5.4 | 9.3 | 2.9 |
| max_step_ps | 8.6 | 16.6 | 6.5 | 14.5 | 8.0 | 16.6 | 6.5 |
| range_ps | 1963 | 2747 | 1448 | 2681 | 1829 | 2747 | 1448 |
| short_cycles | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| coarse_step_ps | 61.6 | 86.3 | 45.4 | 84.1 | 57.3 | 86.3 | 45.4 |
| coarse_min_step_ps | 60.5 | 83.4 | 44.0 | 79.2 | 56.5 | 83.4 | 44.0 |
| coarse_max_step_ps | 63.1 | 89.3 | 47.0 | 88.3 | 58.9 | 89.3 | 47.0 |
| even_odd | 61.9 | 88.0 | 45.6 | 86.8 | 57.7 | 88.0 | 45.6 |
| odd_even | 61.2 | 84.4 | 45.1 | 81.2 | 56.9 | 84.4 | 45.1 |
| fine_step_ps | 7.8 | 10.4 | 5.9 | 10.6 | 7.3 | 10.4 | 5.9 |
| fine_ratio | 0.126 | 0.121 | 0.129 | 0.125 | 0.127 | 0.121 | 0.129 |
| boundary_min_ps | 6.0 | 10.6 | 2.9 | 5.4 | 5.4 | 10.6 | 2.9 |
| boundary_max_ps | 8.6 | 16.6 | 5.9 | 14.5 | 7.8 | 16.6 | 5.9 |
| deskew_min_step_ps | 7.3 | 10.6 | 5.9 | 10.8 | 7.1 | 10.6 | 5.9 |
| deskew_max_step_ps | 10.3 | 11.5 | 8.3 | 15.2 | 8.3 | 11.5 | 8.3 |
| tap0_delay_ps | 513.8 | 725.9 | 367.0 | 720.5 | 460.5 | 725.9 | 367.0 |
| fine0_delay_ps | 289.2 | 409.9 | 206.1 | 393.7 | 262.7 | 409.9 | 206.1 |
| cpu_s | 195 | 173 | 193 | 167 | 191 | 181 | 192 |

The tap delay runs from the bench's clock input (ckin) to out, and fine0_delay_ps from out to the
output of delay_fine at code 0. The delay from ckin to the output of delay_fine at walked code
8c + f is the delay of tap c plus fine0_delay_ps plus the delay of fine code f below.

Tap delays (ps).

| tap | typ | slow | fast | ss, -40 C | ff, 1.14 V, 125 C | slow, best passives | fast, worst passives |
|---|---|---|---|---|---|---|---|
| 0 | 513.8 | 725.9 | 367.0 | 720.5 | 460.5 | 725.9 | 367.0 |
| 1 | 575.6 | 813.0 | 412.8 | 806.4 | 518.4 | 813.0 | 412.8 |
| 2 | 636.9 | 898.5 | 457.7 | 888.5 | 575.2 | 898.5 | 457.7 |
| 3 | 697.5 | 986.3 | 503.6 | 975.5 | 633.0 | 986.3 | 503.6 |
| 4 | 759.0 | 1070.5 | 548.5 | 1055.9 | 689.8 | 1070.5 | 548.5 |
| 5 | 821.0 | 1158.0 | 594.1 | 1141.8 | 747.6 | 1158.0 | 594.1 |
| 6 | 882.0 | 1242.5 | 639.1 | 1223.3 | 804.9 | 1242.5 | 639.1 |
| 7 | 944.6 | 1330.5 | 684.9 | 1309.8 | 862.5 | 1330.5 | 684.9 |
| 8 | 1005.1 | 1414.7 | 729.9 | 1391.8 | 919.1 | 1414.7 | 729.9 |
| 9 | 1066.9 | 1502.4 | 775.5 | 1477.4 | 976.6 | 1502.4 | 775.5 |
| 10 | 1128.0 | 1586.9 | 820.7 | 1558.8 | 1033.8 | 1586.9 | 820.7 |
| 11 | 1189.9 | 1675.0 | 866.1 | 1644.6 | 1091.6 | 1675.0 | 866.1 |
| 12 | 1251.5 | 1759.8 | 911.4 | 1727.1 | 1148.5 | 1759.8 | 911.4 |
| 13 | 1313.5 | 1849.2 | 956.6 | 1815.4 | 1206.3 | 1849.2 | 956.6 |
| 14 | 1374.6 | 1932.7 | 1001.9 | 1895.4 | 1263.3 | 1932.7 | 1001.9 |
| 15 | 1436.8 | 2020.8 | 1047.8 | 1982.3 | 1320.8 | 2020.8 | 1047.8 |
| 16 | 1498.6 | 2105.3 | 1093.0 | 2064.3 | 1378.0 | 2105.3 | 1093.0 |
| 17 | 1560.2 | 2194.0 | 1138.6 | 2152.2 | 1435.5 | 2194.0 | 1138.6 |
| 18 | 1621.1 | 2277.4 | 1182.6 | 2231.4 | 1492.2 | 2277.4 | 1182.6 |
| 19 | 1682.7 | 2365.5 | 1229.6 | 2317.9 | 1550.2 | 2365.5 | 1229.6 |
| 20 | 1744.3 | 2449.9 | 1274.4 | 2400.0 | 1607.7 | 2449.9 | 1274.4 |
| 21 | 1805.3 | 2537.2 | 1320.0 | 2487.1 | 1664.8 | 2537.2 | 1320.0 |
| 22 | 1866.8 | 2622.6 | 1365.0 | 2568.2 | 1722.0 | 2622.6 | 1365.0 |
| 23 | 1928.7 | 2710.4 | 1410.9 | 2653.7 | 1779.9 | 2710.4 | 1410.9 |
| 24 | 1989.8 | 2794.8 | 1456.2 | 2735.2 | 1836.9 | 2794.8 | 1456.2 |
| 25 | 2051.6 | 2882.8 | 1501.1 | 2822.2 | 1895.0 | 2882.8 | 1501.1 |
| 26 | 2112.7 | 2967.5 | 1547.1 | 2903.8 | 1951.6 | 2967.5 | 1547.1 |
| 27 | 2174.3 | 3056.1 | 1592.5 | 2990.8 | 2009.0 | 3056.1 | 1592.5 |
| 28 | 2235.6 | 3140.1 | 1638.3 | 3072.6 | 2065.7 | 3140.1 | 1638.3 |
| 29 | 2297.8 | 3228.9 | 1683.0 | 3160.4 | 2124.6 | 3228.9 | 1683.0 |
| 30 | 2358.9 | 3312.3 | 1728.3 | 3239.9 | 2181.3 | 3312.3 | 1728.3 |
| 31 | 2422.0 | 3399.8 | 1773.9 | 3327.3 | 2238.2 | 3399.8 | 1773.9 |

Fine delays over code 0 (ps), each the mean of the four taps that carried the code.

| fine code | typ | slow | fast | ss, -40 C | ff, 1.14 V, 125 C | slow, best passives | fast, worst passives |
|---|---|---|---|---|---|---|---|
| 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| 1 | 7.1 | 9.3 | 5.3 | 9.9 | 6.8 | 9.3 | 5.3 |
| 2 | 14.3 | 19.7 | 11.2 | 20.6 | 13.9 | 19.7 | 11.2 |
| 3 | 22.1 | 29.8 | 16.9 | 30.7 | 21.0 | 29.8 | 16.9 |
| 4 | 30.1 | 40.0 | 23.3 | 42.0 | 29.0 | 40.0 | 23.3 |
| 5 | 38.0 | 50.6 | 29.2 | 52.3 | 35.9 | 50.6 | 29.2 |
| 6 | 46.2 | 61.8 | 35.1 | 63.3 | 43.5 | 61.8 | 35.1 |
| 7 | 54.5 | 72.8 | 41.1 | 73.9 | 51.1 | 72.8 | 41.1 |
| 8 | 64.7 | 83.3 | 49.4 | 89.1 | 58.3 | 83.3 | 49.4 |
| 9 | 72.1 | 93.9 | 55.3 | 99.9 | 65.6 | 93.9 | 55.3 |
| 10 | 80.5 | 105.0 | 61.4 | 111.6 | 73.3 | 105.0 | 61.4 |
| 11 | 88.6 | 116.0 | 67.7 | 122.5 | 80.5 | 116.0 | 67.7 |
| 12 | 97.0 | 127.1 | 74.0 | 134.2 | 88.8 | 127.1 | 74.0 |
| 13 | 105.2 | 138.2 | 80.2 | 145.4 | 96.2 | 138.2 | 80.2 |
| 14 | 113.6 | 149.7 | 86.8 | 156.9 | 103.9 | 149.7 | 86.8 |
| 15 | 122.2 | 160.7 | 93.0 | 167.7 | 111.6 | 160.7 | 93.0 |

Design notes
------------

The first delay walk measured the coarse delay of one edge after a fixed time. The delay of
the line is longer than a clock period, so the measured edge belonged to either cycle and the
taps looked non-monotonic. The bench now looks for each tap's edge from the previous tap's
delay, and measures the fine stage from the coarse output.

The first transients of delay_coarse took 40 s of CPU for 9 ns at a 2 ps maximum step,
because the line, mux and flops hold about 560 PSP devices. The bench uses a 10 ps maximum step
and measures eight fine codes in each run, so 32 runs cover the 256 codes.

The bench's operating point does not converge by gmin or source stepping, because the duty loop
integrates and the flops in delay_coarse are bistable.
The transient operating point of the full delay bench (clk_buffer, delay_coarse and sixteen delay_fine) then also failed ("timestep too small") at typ.
The delay bench now takes its clock from kit inverters instead of clk_buffer, and its operating
point converges without a .nodeset. The duty loop is left to its own case.

The per-tap search and 32 separate runs were replaced by one walk, because each run paid about
25 s for its operating point. The same transient then gives the delay per tap and the short
clk_250 cycles.

The walk cost 7.8 s of CPU a nanosecond at first. ngspice limits its step to the printing step
when no maximum is given, so the 5 ps printing step held about 2000 points each 10 ns. A 40 ps
step leaves the step to the truncation error. The absolute delay then moves by up to 8 ps, but the
differences between taps and codes agree within 0.5 ps from edge to edge.

The first walk at typ gave 210 ps a tap and 21 ps a fine code, so the line spanned 6.7 ns and the
step across a coarse boundary was 63 ps. The 2 um by 2 um unit cap (about 6 fF) and three of them
on each inverter were far too heavy. With a 1.14 um cap the taps were 144 ps and the fine code
10.8 ps, still 68 ps across a boundary, because the inverter's own delay is about 37 ps. One unit
load on each inverter brings a tap to a little over eight fine codes.


A hand-run deck of the whole clock path (clk_buffer on the 1 GHz sine behind 200 ohm, delay_coarse
at tap 5, one delay_fine and div4) still fails its operating point at typ ("timestep too small"),
with or without a .nodeset of vb and the coupled node at 617 mV. Started with uic and those
values as .ic, 100 ns took 51 s of CPU at a 40 ps step, but clk_250 gave fewer than ten rising
edges, so that run is not yet a working clock path.

The retiming flip-flops of the previous delay_coarse shared node names with the mux tree in the
first rework (mb0 to mb4), which shorted the tree to the flops and held out high. The flop nodes
were renamed.

A chain of unit inverters (0.5 um nmos, 1 um pmos) with 1 fF of wire gives 72 ps a tap at typ,
because the kit's pre-layout junction estimate dominates the load. Wider devices approach a floor
of about 50 ps a tap (2 um nmos, two fingers), so the 35 to 45 ps a tap that was planned cannot
be reached with two inverters a tap. The line uses 1 um nmos with two fingers: 60 ps a tap at
typ, 84 ps at slow and 45 ps at fast in a hand-run check, which still spans more than 900 ps at
fast and stays under 160 ps a tap at slow.

The new delay_coarse alone reaches its operating point with static selects at typ, slow and fast
(hand-run deck, kit inverters on sel and on in). The flops' storage nodes are held by weak
keepers and the tree has no floating node, because one gate of every pair conducts.

The first walk of the reworked line (`signoff sim signoff/tram_line.toml delay --corner typ`,
10 ps maximum step, eight delay_fine copies with the other eight fine inputs as 24 fF, 695 s of
CPU) gave a fine step of 7.0 ps but moved the coarse delay only when sel[4] changed (48 ps at tap
16), so range_ps was 95 and min_step_ps -51. The selects of the four xor-fed flops do not reach
the mux, and the cause is not found yet. The new clk_buffer loop resistor has been netlisted but
not yet simulated.

The previous designer's walk moved the delay only on sel[4]. The master keepers of the retiming
flops (w=0.3u, l=0.5u, always on) were stronger than the xor and the master transmission gate in
series, so bits 0 to 3 never reached the mux. All twenty keepers were weakened to w=0.2u, l=0.8u.
A hand run at typ (uic start) then gave 56 to 70 ps a tap.

The walk after the keeper fix (4.02 ns steps, two edges from 1.7 ns) gave steps from -57 to 63 ps
at typ. Two faults were found in a 27 ns hand run with the internal nodes saved. Every leaf gate
that conducts loads its tap with the tree, and which taps those are depends on the Gray bit g0,
so the line's own delay changed with the code and the tap steps alternated between short and
long. The tree was also too slow for 1 GHz when driven by the line. The mux node swung from 0.25
to 0.89 V only, so its crossing depended on the previous edges and each new tap settled over three
or four cycles. Each tap now reaches the tree through its own buffer, and eight repeaters after
the second level and two after the fourth restore the edge. The mux node then swings rail to rail
and a new tap settles by the second edge.

The first edge after the select moves is up to 9 ps off the settled delay, because the flops
switch the tree just after the edge that clocks them. The testbench measures from 2.4 ns after
each step, which leaves out that edge for any phase of the step against the clock.

The walk used to hold sel for one clk_125 cycle (8.04 ns, 270 ns in all, 695 s of CPU at typ).
Stepping every 4.02 ns halved the run with the same edges measured.

The coarse taps of the first sign-off alternated at slow, 92.7 ps from an even tap to the next odd
tap and 79.1 ps back. A hand-run walk of taps 0 to 7 at slow with the inner nodes saved showed the
line itself uniform to 1 ps a tap, so the difference came from the tree. Its select lines rippled
by 40 to 90 mV peak to peak, because every tap edge couples into gt0 and gb0 through the gates of
the 32 leaf switches, which one 2 um inverter held, and g2 to g4 came straight from the flops. The
ripple that the selected edge meets depends on the tap and on g0, so the delay through the tree
alternated by up to 5 ps in that run and more along the whole line. The first two select levels
now have drivers eight times as wide and the other three a buffer of 4 um and 2 um behind the
flop. The ripple fell to 6 to 14 mV, and the tree's delay stayed within about 2 ps from tap to tap
in the same hand run. The remaining difference between even and odd steps (even_odd and odd_even
in the results) is largest at ss, 1.14 V and -40 C, 5.6 ps.

The cap_cmim loads of the old delay_fine did not track the line over corners, so the fine-to-tap
ratio was 2 % higher at slow and 8 % lower at fast than at typ. Five unit loads were tried in a
hand-run replica (two taps of line inverters with their tap buffers, and sixteen delay_fine at
codes 0 to 15 behind the coarse output stage), which gave these fine-to-tap ratios:

| unit load | typ | slow | fast | note |
|---|---|---|---|---|
| transmission gate into a unit inverter, on x1 only | | | | step of the rising edge 1.6 times that of the falling edge at typ |
| the same on x1 and x2 | 0.195 | 0.180 | 0.192 | steps shrink at the top codes at slow |
| nmos and pmos capacitors, sources driven by the code | 0.052 | 0.045 | 0.057 | no drift from -40 to 125 C at ss, 26 % from slow to fast |
| unit inverter with footer and header, x2 on the output inverter | 0.129 | 0.115 | 0.138 | |
| the same with line inverters after x2 (this design) | | 0.120 | 0.136 | |

An inverter whose pmos is twice its nmos takes more charge below mid-rail than above, so a load on
one node moves the two clock edges apart. Loading one rising and one falling node cancels that. A
series gate at mid-rail weakens more than the line's inverters at ss and 125 C, and the capacitors
lack the line's Miller charge and drift with process. With x2 on the four-finger output inverter
the ratio spread by 19 % from slow to fast, and with line inverters after x2 by 14 %. The walk,
whose fine copies hang on the real coarse output, gives 0.121 to 0.129 over the seven corners in
the results. The replica's tap read 13 ps long at first because the coarse output stage hung on a
line node. It now hangs on the end of the line, and its tap agrees with the cell.

The first walk with the new cells tied the fine codes to sel[2:0] and measured code 7 below
code 6 at slow. The second edge of a step could leave out after the next select moved, and the
fine code moved at once while the coarse tap waited for its flop. The fine codes now come from
their own register inverters 1 ns after sel, and each step measures one edge.

With two fine copies of 52 devices the walk took 355 s of CPU at slow with a 10 ps maximum step.
A 20 ps step took 181 s but moved single tap steps by up to 2.2 ps against the 10 ps run, and
15 ps by up to 2.9 ps at typ. Measuring one edge a tap lets the step shrink to 3.42 ns (124 ns in all),
and at a 12 ps maximum step the tap steps agree with the 10 ps run within 0.8 ps at typ and 1.1 ps
at slow.

At ss, 1.14 V and -40 C the first walk of the reworked line moved the tap only when sel[4]
changed. In a hand run the master node of the g0 flop rose to 0.53 V only while d0 sat at
1.16 V, because the always-on master keeper held it against the xor and the master gate in series,
whose pmos is weakest there. sel[4] passes one gate only and still wrote. Weakening the keepers
had cured the same fault at typ, so the master feedback now passes a transmission gate (0.3 um)
that is off while the master is transparent. The same hand run then wrote g0 on the first edge.

With the wide drivers hung directly on the g0 and g1 flops, the tap 0 delay at ss, 1.14 V
and -40 C read 879 ps against 806 ps for tap 1. The flops start from the operating point with every
bit high, and the first loading edge left g0 and g1 at 0.75 V when the slave closed, so the slave
keeper, which reads the flop's own output, restored the old value. The flops wrote only on the
clock edges after 10 ns. A predriver of 4 um and 2 um now sits between each of these flops and
its select drivers, and in a hand run of the first 13 ns of the bench at that corner every bit took
sel on the first loading edge.

The previous split drove clk through sg13g2_inv_4 and sg13g2_inv_8 and clkb through one
sg13g2_inv_4, so the odd slicer's edge led. In hand-run copies of the clock_chain run decks with
that split (build/chain_old/CORNER, `ngspice -b run.sp`, schematic) its own skew (split_added_ps)
was -2.3, -7.0 and -2.9 ps at typ, slow and fast, and fine_added_ps was -8.0, -13.0 and -3.3 ps.
The second inverter on clk lengthened the even pin's high time by about as much as delay_fine
shortened it, so pin_added_ps followed coarse_added_ps and hid the loss in delay_fine.

clock_split was sized in a hand-run deck (build/split_dev, `ngspice -b run.sp` at each corner,
schematic): delay_fine at code 15 behind kit inverters, clock_split, both slicers with 12 fF of
deser4 each, and word_retime on clk_mid. The figure is the spacing from the rising edge of clk to
that of clkb less the high time of clk_fine, the mean of four periods at a 5 ps maximum step (1 ps
in the last two rows).

| split | typ (ps) | slow (ps) | fast (ps) |
|---|---|---|---|
| previous split | -2.6 | -6.9 | -2.3 |
| first inverter 2 um and 4 um, gate 2 um, cross-coupled pair on clk and clkb | -5.7 | -9.5 | -3.0 |
| the same without the pair | -5.7 | -9.7 | -2.9 |
| first inverter 3 um and 6 um, pair on clk and clkb | 8.4 | 10.9 | 8.1 |
| first inverter 2.4 um and 4.8 um, pair on clk and clkb | 1.2 | 0.7 | 2.4 |
| the same, pair on clk_mid and clkb_mid | 3.0 | 3.4 | 3.7 |
| gate 2.2 um, pair on clk_mid and clkb_mid (this design) | 0.2 | -0.5 | 1.7 |
| the same without the pair | -1.2 | -3.2 | 0.5 |

A pair of that size on clk and clkb is too weak against the slicer and deser4 loads to move the
crossings. On the middle
nodes it narrowed the spread over the corners from 3.7 to 2.2 ps. In clock_chain the split adds
0.2, -0.9 and 1.3 ps, but it also shortens the high time of clk_fine by 2.2 to 4.3 ps more than the
previous split did, so even_odd_added_ps moved only from -2.2, -48.2 and -14.9 ps (the unchanged
bench rerun before the change, build/chain_base) to -3.1, -46.5 and -12.9 ps.

The deser bench (`signoff sim signoff/tram_line.toml deser --corner CORNER`, schematic) with
clock_split met every row at typ, slow and fast:

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | at most 0 |
| words compared | 24 | 24 | 24 | at least 24 |
| groupings | 1 | 1 | 1 | at most 1 |
| setup_ps | 270.0 | 183.2 | 335.8 | at least 150 |
| hold_ps | 425.6 | 399.7 | 444.5 | at least 150 |
| master_ps | 258.9 | 171.2 | 324.4 | at least 150 |
| strobe_setup_ps | 278.8 | 200.1 | 342.2 | at least 150 |
| strobe_hold_ps | 264.5 | 364.7 | 191.6 | at least 150 |

master_ps at slow fell from 196.5 ps (deserialiser notes, results) to 171.2 ps, and the crossed corners were not
rerun.

At slow, sample 29 of `make duty-mismatch` gave -10.25 ps, outside the 10 ps either way that the
timing budget and the 20 ps edge to edge of clk_buffer allow. Samples 29, 10 and 21 are the three
worst at typ as well. The corrector drives avgp and avgn to equal levels only up to the input
offset of its OTA, and each millivolt of offset leaves 1000/(2 vdd) ps of duty error (0.44 ps at
1.14 V) that the loop reads as balance. By the kit's mismatch model the input pair MN1 and MN2
(2 um by 0.5 um) has 5.5 mV sigma of threshold difference, which is 2.4 ps of the 3.4 ps sigma
measured at slow. A hand run of sample 29 with the pair's mismatch switched off (mm_ok=0 on MN1
and MN2) gave -5.12 ps, but it also changed the draws of every device after the pair (vt at the
operating point moved by 2.5 mV), so it does not split the causes cleanly.

Attempt 1 made the pair four times as wide and as long (8 um by 2 um). W/L and so gm at the
tail current are unchanged, and the threshold difference falls to 1.4 mV sigma. It was run as
hand runs of the slow samples' own decks (ngspice -b run.sp on a copy of each sample folder under
build/duty_mismatch/slow/spec/clock_duty, with SPICE_USERINIT_DIR at signoff's start-up folder and
the cells.spice include of clk_buffer pointed at the changed netlist). Only sizes change, so every
draw is kept, and vt at the operating point agrees to all printed digits.

| sample at slow | as built (ps) | attempt 1 (ps) |
|---|---|---|
| 29 | -10.25 | -7.08 |
| 10 | -8.53 | -4.88 |
| 21 | -8.18 | -6.59 |

Attempt 1 brought the three worst samples inside 10 ps, but it was not run over all 30 samples
at each corner nor in the lane.
What remains in sample 29 is the corrector's own mean error at slow (-2.2 ps over the 30 samples,
-2.9 ps in a run of the testbench without mismatch) and the mismatch of the clk and clkb output inverters and of the mirror,
which the loop cannot see.

Attempt 2 puts the 8 um by 2 um pair into clk_buffer. `make duty-mismatch` was run as its three
`signoff sim -j 1 --out build/duty_mismatch/CORNER signoff/tram_line.toml clock_duty --corner
CORNER --samples 30` commands, one process a corner at the same time, and summarised by
`python -m tramline.duty build/duty_mismatch typ slow fast` (schematic with estimated wire
loads). Slow and fast ran all 30 samples. The typ process was stopped at the report deadline with 12
samples done (1 to 11 and 13), so its figures leave out the previous worst sample (29).

| corner | samples | worst (ps) | worst sample | mean (ps) | sigma (ps) | worst drift (ps) | as built: worst, mean, sigma (ps) |
|---|---|---|---|---|---|---|---|
| typ | 12 of 30 | 4.29 | 13 | -0.60 | 2.04 | 2.36 | -7.16, -0.24, 2.98 |
| slow | 30 | -7.08 | 29 | -2.69 | 2.33 | -1.45 | -10.25, -2.16, 3.41 |
| fast | 30 | -6.26 | 29 | -2.13 | 2.01 | -8.38 | -5.93, 0.30, 2.77 |

Sigma falls by about a third at slow and fast, and slow's worst sample comes inside 10 ps. Fast's
worst is 0.33 ps worse than before and its mean moved by -2.4 ps, because the loop rings longer.
In a hand run of the bench at fast without mismatch, lengthened to 800 ns with the mean high time
printed every 50 ns (build/settle/new and build/settle/old, `ngspice -b run.sp`, schematic), the
duty error at 388 ns was -3.2 ps with the new pair and -1.3 ps with the old one, with peaks of
-12.9 and -4.3 ps at 188 ns. Both settle to within 0.2 ps of 500 ps by 788 ns. The wider pair
therefore changes the loop's damping even at the same W/L, and the 400 ns figure at fast holds
about 2 ps more of the preset than before. The cause was not isolated. A larger vb capacitor or a
longer run would be the next step.

The pair stays in clk_buffer, because every corner run in full is within 10 ps and the lane at
slow passes with it (below). The typ corner still needs its other 20 samples, and the fast
figures their settling, before the duty_mismatch row can be closed.

The lane at slow with clock_split and the 8 um by 2 um pair (`signoff sim signoff/tram_line.toml
lane --corner slow`, schematic) gave 0 errors in 127 compared bits, an eye of 347.03 mV and
0.9594 UI at the TIA output, 2.921 pJ/b and a phase error of 15.0 ps (even slicer -3.5 ps, odd
-26.4 ps). The training chose coarse 28 and fine 1 with both trims at 0. The aperture run of the
same bench measured -33.1 ps of duty error at the slicers, against -48.4 ps before (model notes).
That run starts from the corrector's preset and lasts 22 ns, so it includes the loop's state after
its preset as well as the path.

Attempt 3 damps the loop and removes most of the corrector's own mean error. Both were studied in
800 ns copies of the clock_duty run deck of each corner without mismatch, which print the mean
high time of clk_square and the averages of vb, vt, mir and avgp less avgn over ten periods every
25 ns (50 ns for attempt 2) (build/settle/CORNER/NAME, `ngspice -b run.sp`, schematic with
estimated wire loads). The settled value is the mean of the nine windows from 588 to 788 ns. At
388 ns attempt 2 gave exactly the figures of the unchanged testbench at each corner.

| corner | cell | 338 ns (ps) | 388 ns (ps) | drift (ps) | settled (ps) | 388 ns less settled (ps) | avgp less avgn (mV) | mir less vb (mV) |
|---|---|---|---|---|---|---|---|---|
| typ | attempt 2 | -1.18 | -0.16 | 1.02 | -0.88 | 0.72 | -2.74 | -46.3 |
| slow | attempt 2 | -2.19 | -3.11 | -0.92 | -2.45 | -0.66 | -3.98 | -68.2 |
| fast | attempt 2 | 2.90 | -3.17 | -6.07 | -0.05 | -3.12 | -1.07 | -4.1 |
| typ | attempt 3 | 0.43 | 0.56 | 0.13 | 0.53 | 0.03 | 0.94 | 44.4 |
| slow | attempt 3 | -0.35 | -0.44 | -0.09 | -0.35 | -0.09 | 0.63 | 23.7 |
| fast | attempt 3 | 1.58 | 1.71 | 0.13 | 1.18 | 0.53 | 1.90 | 85.2 |

The last two columns are settled values. With attempt 2 the fast corner still swung by 1.5 ps
either way at 788 ns (0.69 ps sigma over the last nine windows), and its windows alternated in
sign every 100 ns with peaks of 20.9 and -12.9 ps. The pair's input then reached 41 mV and mir
moved by 100 mV, so at fast the OTA left its linear range during the first cycles.

The loop is the OTA integrating onto vb behind two poles, the averagers (20 kohm on 1 pF and the
pair's gate, about 21 ns) and the input node (50 kohm on the 100 fF coupling capacitor, about
5 ns). A ringing period of about 90 ns at typ puts the crossover near 11 MHz, above the
averagers' pole at 7.6 MHz, where a loop of one integrator and these two poles has about 13
degrees of phase margin. The OTA alone (build/ota/CORNER/NAME, `ngspice -b run.sp`, operating
point and AC with vb held at half the supply and avgn at AC ground) shows what the long pair
changed:

| figure | pair 2 um by 0.5 um | pair 8 um by 2 um |
|---|---|---|
| transconductance at 1 MHz, typ (uS) | 57.1 | 63.2 |
| transconductance at 1 MHz, slow (uS) | 36.9 | 39.9 |
| transconductance at 1 MHz, fast (uS) | 82.0 | 93.5 |
| capacitance into avgp at 10 MHz, typ (fF) | 4.5 | 54 |
| phase lag of the output current at 30 MHz, typ (degrees) | 4.3 | 9.6 |

The long pair has 8 to 14 % more transconductance at the same W/L, 50 fF more on each averager
and a slower tail node, and each of these takes phase from a loop that had little. The hand runs
did not separate the three.

Attempt 3 lowers the integrator's gain and keeps the DC gain. MI is 4 um by 1 um against MT's
1 um by 1 um, so the tail carries a quarter of the bias branch (1.73 uA at typ, 1.47 uA at slow,
2.21 uA at fast against 6.88, 5.56 and 8.67 uA), and the OTA's transconductance falls to 21.8,
14.1 and 33.8 uS. CB is 50 um square (3.8 pF). The integrator's gain (transconductance over CB)
thus falls by about 6 at typ, which in the same model moves the crossover to about 3.3 MHz with
about 60 degrees of phase margin. RL is 800 um long (about 400 kohm), so transconductance times
RL is 9.1 at typ against 6.6 before. The tail current and CB were chosen at fast, where the ringing
was worst, with the 1 um by 1 um mirror (all 800 ns hand runs as above):

| CB | mirror | corner | overshoot (ps) | settled (ps) | 388 ns less settled (ps) | mir less vb (mV) | avgp less avgn (mV) |
|---|---|---|---|---|---|---|---|
| 1.8 pF | 1 um by 1 um | fast | 6.7 | 1.86 | -0.05 | 137.8 | 3.54 |
| 3.8 pF | 1 um by 1 um | fast | 6.7 | 1.92 | 0.18 | 137.6 | 3.56 |
| 5.4 pF | 1 um by 1 um | fast | 2.4 | 1.94 | 0.34 | 137.6 | 3.54 |
| 3.8 pF | 2 um by 2 um | fast | 7.2 | 1.72 | 0.00 | 137.4 | 3.34 |
| 3.8 pF | 1 um by 1 um | typ | 3.3 | 1.45 | 0.23 | 100.7 | 3.08 |
| 3.8 pF | 1 um by 1 um | slow | 1.1 | 0.99 | -0.05 | 89.9 | 3.85 |
| 3.8 pF | 1 um by 4 um | typ | 3.7 | -0.70 | 0.06 | -37.1 | -2.12 |
| 3.8 pF | 1 um by 4 um | slow | 1.3 | -2.49 | -0.31 | -68.9 | -4.26 |
| 3.8 pF | 1 um by 4 um | fast | 7.3 | 0.23 | -0.01 | 5.8 | -0.49 |
| 3.8 pF | 1 um by 2 um (this design) | typ | 3.0 | 0.53 | 0.03 | 44.4 | 0.94 |
| 3.8 pF | 1 um by 2 um (this design) | slow | 1.3 | -0.35 | -0.09 | 23.7 | 0.63 |
| 3.8 pF | 1 um by 2 um (this design) | fast | 6.7 | 1.18 | 0.53 | 85.2 | 1.90 |

The overshoot is the largest excursion past the settled value on the side away from the start.
With 1.8 pF the duty error swung twice about its final value (by 15 ps and -7 ps), and 3.8 pF
settles after one overshoot. 5.4 pF damps fast further, but it was not run at slow, where the
transconductance is lowest and the loop is slowest already, so 3.8 pF was kept.

The corrector's own mean error was mostly the OTA's systematic offset. The settled duty error
follows avgp less avgn at 0.42 to 0.43 ps a millivolt, and avgp less avgn follows mir less vb
(about 0.04 mV a millivolt). With the 1:1 tail the mirror's diode sat 68 mV below vb at slow, so
the pair's two drains differed by as much, and the loop settled with avgp 4.0 mV below avgn,
which is -1.7 ps of the -2.45 ps. At the quarter current a 1 um by 1 um mirror rose 90 to 138 mV
above vb and a 1 um by 4 um one stayed 69 mV below it at slow, so the 1 um by 2 um mirror lies
between. A 2 um by 2 um mirror left the offset of 1 um by 1 um nearly unchanged, so it comes from
the drain voltages themselves and not from the mirror's output resistance. Extrapolated to zero
OTA offset, the runs above leave 0.18 ps at typ, -0.66 ps at slow and 0.44 ps at fast. That part
lies outside the OTA and was not split further. clkb passes one inverter more than clk, and the
averages weigh the shape of the edges while the testbench times the crossings at half the supply,
and the loop can see neither.

Without mismatch attempt 3 meets the settling aim at typ and slow. At fast the 388 ns window lies
0.53 ps above the mean of the last nine windows and 0.42 ps above the 788 ns window, while vb
stays within 0.25 mV from 263 ns on, so the difference is the window scatter (0.27 ps sigma at
fast) and not the loop. The drift is 0.13 ps or less at all three corners.

Attempt 3 over mismatch was run as the three commands of `make duty-mismatch`, one process a
corner at the same time, and summarised by `python -m tramline.duty build/duty_mismatch typ slow
fast` (schematic with estimated wire loads). The figures are in the table under duty error over
mismatch. The processes were stopped at the report deadline with samples 1 to 26 done at typ, 1 to 25 at
slow and 1 to 24 at fast, so the figures leave out sample 29, the worst of attempt 2 at slow and
fast. Over the samples run, every duty error lies within 5.7 ps, sigma fell from 2.33 to 2.13 ps
at slow and from 2.01 to 1.37 ps at fast, and the mean moved from -2.69 to -0.38 ps at slow and
from -2.13 to 1.32 ps at fast.

The lane was not rerun with attempt 3 before the report deadline. Its decks preset vb, avgp and
avgn to half the supply, as this testbench does, and run for tens of nanoseconds only, so the
lane's clock carries the corrector's state shortly after the preset (-19 to -25 ps at 38 ns
without mismatch with attempt 3, 2.3 to 21 ps with attempt 2) rather than its settled duty.
