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
nmos, 2 um pmos), so every line node carries the same load whichever tap is selected. The second
node of each pair (t_k) carries a copy of the tap buffer whose output (stub_k) drives the drain
junctions of two leaf switches (0.5 um nmos and 1 um pmos, off) and 2 fF of wire, in place of a
tap's leaf switch, the first mux node behind it and its wire. Both
inverters of a pair then see the same load, so their rise-fall differences cancel. sel[4:0] is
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
holds 594 devices (658 transistors, because the stub junctions are two in parallel).

delay_fine contains an input buffer, two switched stages, a line inverter, a stage of two line
inverters and an output inverter that drives the clock splitters. The input buffer (0.925 um pmos,
0.575 um nmos) has its trip point below mid-rail, because it takes the slow edge at the far end of
the spine, and it keeps the 1.5 um of gate that the spine's load estimate assumes. The switched
stages (x1 and x2) are copies of the coarse line's inverter, and the stages after them load each
switched node as the line loads its own nodes. Bit b of code switches 2^b unit loads onto x1 and as
many onto x2. A unit load is an inverter of 0.52 um nmos and 1.04 um pmos (1.04 of a line finger)
with its input on the switched node and its output open, whose sources reach the rails through a
footer (0.5 um) and a header (1 um) driven by the code bit and its complement. A unit that is
switched off keeps its gate on the node, but its sources float and it draws little channel charge,
so the step is the gate charge of the same devices that load the line. Because each bit loads one
node that rises and one that falls, both clock edges move by the same amount. The cell holds 52
devices.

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
| typ | 30 | 5.33 | 13 | 0.83 | 1.71 | 0.60 | 0 | 12, 4.29, -0.60, 2.04, 2.36 |
| slow | 30 | 5.66 | 13 | -0.29 | 2.22 | -0.63 | 0 | 30, -7.08, -2.69, 2.33, -1.45 |
| fast | 30 | 4.48 | 13 | 1.36 | 1.37 | 1.00 | 0 | 30, -6.26, -2.13, 2.01, -8.38 |

The three corners were run again in full afterwards, one low-priority process a corner, on the
merged cells (build/duty_mismatch, the same commands). The worst sample is 13 at every corner.
The mean follows the runs without mismatch (0.53, -0.35 and 1.18 ps), and the worst drift is
1.00 ps, at fast.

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
less the high time of clk_fine. Tap 31 is the result of `signoff sim -j 1 --out
build/chain_a2/CORNER signoff/tram_line.toml clock_chain --corner CORNER`, and tap 0 that of a
copy of its run deck with the coarse selects tied low (build/chain_tap0/CORNER, `ngspice -b
run.sp`). Both are one run a corner without mismatch, on the schematic with estimated wire loads.

| figure (ps) | tap 31, typ | slow | fast | tap 0, typ | slow | fast |
|---|---|---|---|---|---|---|
| coarse_added_ps | -2.6 | -4.9 | -0.9 | -1.6 | -1.4 | -0.3 |
| fine_added_ps | -0.7 | 4.0 | 2.5 | -0.6 | 6.4 | 2.9 |
| pin_added_ps | 9.7 | 18.8 | 11.2 | 10.8 | 24.5 | 12.3 |
| even_odd_added_ps | -3.1 | -0.6 | 3.2 | -2.1 | 5.4 | 4.1 |
| split_added_ps | 0.3 | 0.3 | 1.6 | 0.2 | 0.4 | 1.6 |

Without mismatch the path after clk_buffer puts the odd slicer's edge within 5.4 ps of half a
period at both taps and every corner. Before the t dummies of delay_coarse and the present input
buffer of delay_fine it was 46.5 ps early at slow (design notes). The corrector cannot see this
part. It adds to clk_buffer's own error, which reaches 5.66 ps at slow over mismatch (sample 13), so
the worst sample and the worst tap at slow add to 11.1 ps, and the 10 ps either way of the
timing budget is still not met in every case. What remains comes from the
tree and the output of delay_coarse, from delay_fine, whose own change at slow grows with the high
time that it receives (4.0 ps at tap 31, 6.4 ps at tap 0), and from the split. pin_added_ps is
large because the even pin passes two inverters after clk_fine, and only the spacing of the two
pins matters to the slicers.

The high time along the path at tap 31 was measured in a copy of the clock_chain run deck of each
corner with the inner nodes saved (`ngspice -b run.sp` in build/hand/final/CORNER, schematic).
Each figure is the mean over the same ten periods, taken in the phase of the clock, so an
inverting node gives 1000 ps less its own high time. The change is that from the node above.

| node | stage | typ (ps) | change | slow (ps) | change | fast (ps) | change |
|---|---|---|---|---|---|---|---|
| clk_square | input | 510.8 |  | 511.6 |  | 506.4 |  |
| u0 | first line inverter | 509.5 | -1.3 | 508.0 | -3.7 | 504.3 | -2.0 |
| u8 | line | 509.5 | 0.0 | 507.8 | -0.2 | 504.2 | -0.2 |
| u16 | line | 509.5 | 0.0 | 507.6 | -0.2 | 504.0 | -0.2 |
| u24 | line | 509.4 | -0.2 | 507.1 | -0.5 | 504.2 | 0.2 |
| u31 | line | 509.3 | 0.0 | 506.8 | -0.4 | 503.7 | -0.5 |
| tap31 | tap buffer | 511.5 | 2.1 | 509.9 | 3.1 | 506.5 | 2.8 |
| ma8 | first mux level | 510.9 | -0.6 | 510.2 | 0.4 | 506.7 | 0.2 |
| mb4 | second mux level | 507.8 | -3.1 | 506.4 | -3.8 | 505.9 | -0.7 |
| nb4 | repeater | 496.8 | -11.1 | 493.1 | -13.3 | 498.1 | -7.9 |
| mc2 | third mux level | 496.0 | -0.7 | 491.6 | -1.5 | 497.6 | -0.5 |
| md1 | fourth mux level | 499.1 | 3.1 | 495.1 | 3.5 | 498.4 | 0.9 |
| nd1 | repeater | 510.1 | 11.0 | 508.8 | 13.7 | 506.1 | 7.7 |
| mux | fifth mux level | 508.5 | -1.5 | 507.0 | -1.8 | 505.2 | -0.9 |
| ob | output restore | 503.2 | -5.4 | 500.6 | -6.3 | 500.9 | -4.3 |
| out | output restore | 506.6 | 3.4 | 504.2 | 3.6 | 504.4 | 3.5 |
| net1 | buf_16, first stage | 509.9 | 3.3 | 507.7 | 3.5 | 505.9 | 1.6 |
| clk_coarse_root | buf_16, output | 508.3 | -1.6 | 506.8 | -0.9 | 505.5 | -0.4 |
| clk_coarse | far end of the spine | 508.2 | -0.1 | 506.7 | -0.1 | 505.5 | 0.0 |
| x0 | delay_fine input buffer | 505.7 | -2.5 | 502.9 | -3.8 | 503.7 | -1.8 |
| x1 | first switched stage | 511.5 | 5.8 | 517.0 | 14.1 | 510.3 | 6.6 |
| x2 | second switched stage | 503.6 | -7.9 | 511.1 | -5.8 | 505.5 | -4.8 |
| x3 | line inverter | 512.7 | 9.1 | 518.9 | 7.7 | 511.8 | 6.3 |
| x4 | line inverter | 509.3 | -3.4 | 513.2 | -5.7 | 508.2 | -3.6 |
| clk_fine | output inverter | 507.5 | -1.9 | 510.7 | -2.5 | 508.0 | -0.3 |

The line keeps its high time within 1.2 ps from u0 to u31 at every corner. The two repeaters of the
mux tree move the high time by up to 14 ps each, in opposite directions, and cancel. Every
inverter that takes a slow edge (the repeaters, the stages behind the switched nodes) lengthens
its own high output, which fits a trip point above mid-rail. In delay_fine the first switched stage
(x1, behind the input buffer and carrying fifteen unit loads at code 15) gives 14.1 ps at slow,
and the stages after it take most of that back.

Start of the lane and aperture runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane bench and the model's aperture run start from rest (uic), so clk_buffer's loop must
be given its settled state. The forwarded clock runs at its normal period from time zero and
only the data waits for the launch at 2 ns, which is four periods, so the clock at time zero is
in the phase at which every clock period starts. Before its lane transient each of those
benches runs its own settling deck (``settled_clock`` in tramline/lane_deck.py). The deck holds
the lane's clock from its source to clk_buffer: the kit inverter, tx_driver, both pads, the
clock line with its two neighbours switching, the clock tia and clk_buffer, with the dummy
inverter on clkb and the first two inverters of delay_coarse with their tap and stub buffers as
clk's load. It runs 300 ns at a 20 ps largest step from the tia's operating point and the
corrector's nodes at half the supply, and writes every node once a clock period, always at the
phase at which the lane starts. A run is repeated from its own end, three times at most, until
vb moves less than 1 mV over its last 100 ns.

Every node of that deck that the lane also has is then preset in the lane from the last row,
which covers vb, avgp, avgn, a, vt, the inner nodes of the four cap_cmim and of the rppd
resistors, the squaring chain, the tia and the victim wire of the clock line. The neighbours'
wires keep their operating-point presets.

The kit's transistors have inner nodes (the gate and source behind their resistances, written
n.INSTANCE.nsg13_lv_nmos#GP in a node table) that no .ic can name, because ngspice lowers the
case of the deck and then reports them as missing. They start at 0 V, so every preset node next
to a gate loses charge in the first picoseconds. In a deck of one 8 um by 2 um nmos with its gate
preset to 0.6 V on a 25 um cap_cmim, the gate sat at 0.552 V after 100 ps. In the clock front two
periods from the settled presets ended 16.7 mV low on avgp, 15.2 mV low on avgn, 5.5 mV low on vb
and 38 mV low on a (typ). The settling therefore ends with runs of two periods from the presets,
which move the presets of the slow nodes (the tia's pull-up gate, vb, avgp, avgn, a, vt and their
capacitors' inner nodes) against the error that each run leaves. They stop when vb, avgp, avgn,
the pull-up gate and their capacitors end within 0.1 mV of the settled state, which took seven
runs of about 1 CPU s at typ. The coupling node a keeps -1.4 mV, which it loses within its own
5 ns time constant. The data tia and the replica are preset from their operating point and get
the same kick, which this correction does not cover.

Each run prints vb's change from its first to its last clock period (aperture_vb_drift_mv in the
model bench, vb_drift_mv in the lane bench).

A hand run of the aperture deck at typ (schematic, the deck of ``model.benches.lane_aperture``
driven from Python with the typ header and the clock path's nodes saved, build/dev/new_typ)
settled in its first 300 ns (vb 617.55 mV, -0.58 mV over the last 100 ns) and then moved vb by
-0.24 mV over its 27 ns. The spacing from the even slicer's rising clock edge to the odd one's
stayed between 485 and 500 ps from 3 ns on, where the earlier deck moved it from 495 to 470 ps
over the same window. clk_square's high time rose from 495 to 502 ps over the first 14 ns and
then held, so about 7 ps of start-up error remains in the first 14 ns. The decision offsets were
57.0 ps (even, band 78 ps) and 57.5 ps (odd, band 31 ps).

The lane at slow with the settled start (``signoff sim signoff/tram_line.toml lane --corner slow
-j 1``, schematic with estimated wire loads, the code of commit 8be5437) settled its clock front in two runs
of 300 ns in each of its two benches (vb 583.13 mV, -1.12 mV and then -0.30 mV over the last
100 ns). vb then moved -0.663 mV over the aperture run and -0.241 mV over the lane run. The
spacing from clk to clkb at the bit averaged 487.4, 483.5 and 486.3 ps over the three thirds of
the lane run, where the earlier start moved it between 433 and 480 ps. The link parameters of
that run carry a duty of -10.7 ps (-34.8 ps before) and decision offsets of 58.5 ps (even) and
29.5 ps (odd). Their difference lies within the aperture run's resolution, because each
slicer's transitions step 28 ps from one decision to the next and the offset is the centre of
the step in which its decisions change.

The same command at typ and fast (code of commit d5fb4a0 and dc68920, whose decks equal those
of 8be5437) settled in one run of 300 ns (vb 617.55 mV and 653.34 mV, -0.58 and -0.14 mV over
the last 100 ns). At fast the spacing averaged 501.5, 501.9 and 502.8 ps over the thirds of the
lane run and the duty in the link parameters is 1.7 ps (-10.7 ps before). The spacing from clk to
clkb averaged 493.1, 493.3 and 494.6 ps over the thirds of the lane run, where CI on 6fef363
moved it from 470 to 494 ps, and the link parameters carry a duty of -7.1 ps (-20.3 ps before)
and decision offsets of 57.0 and 57.5 ps (93.0 and 44.5 ps before).

| figure | typ | slow | fast |
|---|---|---|---|
| errors in 127 compared bits | 0 | 0 | 0 |
| eye at the TIA output (mV, UI) | 459.24, 0.9713 | 343.55, 0.9564 | 548.28, 0.9753 |
| energy (pJ/b) | 3.756 | 2.934 | 5.298 |
| sampling point against the eye centre, even and odd slicer (ps) | -10.3, -16.3 | 11.4, -33.2 | -0.8, -11.8 |
| phase_error_ps | 13.3 | 10.8 | 6.2 |
| decision offsets, even and odd (ps) | 57.0, 57.5 | 58.5, 29.5 | 36.0, 23.0 |
| trained codes of bit 15 (coarse, fine, trims) | 5, 6, 0, 0 | 27, 0, 0, 0 | 14, 4, 0, 0 |
| vb_drift_mv, aperture_vb_drift_mv | -0.100, -0.238 | -0.241, -0.663 | 0.074, 0.537 |
| margin at 1e-12, estimate (UI) | 0.888 | 0.869 | 0.912 |
| training time on the link model (us) | 82.07 | 81.62 | 81.65 |
| ngspice CPU of the aperture run and of the compared lane run (s) | 237.6, 752.8 | 266.4, 689.7 | 285.4, 799.7 |

The link cases in tests/cases and the AMI view were rebuilt from the model bench of the same
code (``make views``, ``make link-cases``). On them the logic bench (``signoff sim
signoff/tram_line.toml logic -j 1``) keeps its one listed miss, transmit_offset at 41.50 mV.

Each settling deck took about 55 CPU s a run of 300 ns at slow and about 1 to 2 s for each of
its seven start runs, so the two benches add about 240 CPU s at slow.

The even and odd decision offsets of the earlier aperture run
""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""""

In CI on 6fef363 the aperture run at typ gave decision offsets of 93.0 ps for the even slicer
and 44.5 ps for the odd one. A hand run of the same deck at typ (commit 4850f6f, build/dev/old_typ,
the same 38 bits and the clock path's nodes saved) gave the same two figures. The difference
comes from the measurement and not from the slicers, because the even figure is not a decision
instant, and the run above, whose transitions cross both slicers' instants, gives 57.0 and 57.5 ps.

The run keeps the clock edges from 7 ns on. Over those 15 even edges the data transitions at the
TIA output moved from 166 ps to 520 ps after the edge, 28 ps a decision, so they never passed
the even slicer's decision instant, which lies between 20 and 166 ps. All 15 even decisions were
therefore the same, and the band of offsets that agrees with them is the whole gap between the
first and the last transition of the run (144 ps wide, centre 93 ps). The odd slicer's
transitions reached 47 ps at its 13th edge, where one decision changed, so its offset was held
to a band of 5 ps at 44.5 ps. The duty error that the same run gives (-20.3 ps in the link
parameters) comes from the held first bit and the unsettled corrector, because the spacing from
clk to clkb moved from 495 to 470 ps across the window.

The aperture run now has 50 bits, so its transitions slide 560 ps across each slicer's edges
after the first 10 bits, more than one UI wherever the clock lands. A slicer whose decisions do
not change in the window now fails the run instead of returning the centre of the gap.

Delay walk
~~~~~~~~~~

The delay testbench drives delay_coarse from a kit inverter chain at 1 GHz and walks sel one tap
every 2.42 ns from 0 to 31 through kit inverters, with div4 clocked from out. Two delay_fine
copies load out and drive a clock_split each, with the slicer (40 fF) and deser4 (15 fF) clock
inputs as capacitors. Their codes follow the tap modulo 8,
0 to 7 on one copy and 8 to 15 on the other, and move 1.8 ns after sel. The other fourteen fine
inputs are a 42 fF capacitor. Each tap's delay is taken from the first rising edge of out 2.4 ns
after its select moves, and each fine delay is the mean over the four taps that carry its code.
The walked code is 8 x coarse + fine, and a clk_250 cycle counts as short when a rising or falling
interval is below 4 ns less the largest coarse step. The intervals start at the first clk_250
edges after 11 ns, when sel first moves, and only the edges before the walk ends at 86.02 ns
count, because sel then returns from tap 31 to 0 in one move. The bench prints the CPU seconds of its
transient (ngspice `rusage time`).

At slow the 124 ns walk spent 181 of its 205 s of ngspice analysis in device load, over 11968 time
points (96 a nanosecond, most of them at the 12 ps largest step), so its CPU follows the simulated
time. The walk now steps every 2.42 ns, the shortest dwell that the retiming leaves. The flops take
a new select on the first rising edge of out that it reaches, and at slow the tree switches up to
about 1 ns after that edge, so the edge after it can be off by tens of picoseconds. The first edge
from 2.4 ns after the move is settled for any phase of the move against the clock, and because the
next move comes 2.42 ns after this one, no edge before the measured one can clock it. The fine codes
must change after the measured edge of the step before has left the fine stage (up to 4.03 ns after
that step's move at slow) and ahead of this step's measured edge. Moving them 1.8 ns after sel
leaves 0.19 ns after the one and 0.6 ns before the other at slow. Each move keeps the phase against
the clock that it had in the previous 3.42 ns walk, because both steps are 0.42 ns past a whole
period. The transient runs 91 ns instead of 124 ns.

The clock source is a smooth square wave (the tanh of a sine) with the crossings of the previous
pwl, because each corner of the 30 ps ramps was a breakpoint at which ngspice cut its step, four
times a nanosecond. In a paired run at typ it took 13 % off the CPU and moved tap 0 by 0.02 ps. The
same smoothing of the select and code sources saved 4 % more and was left out. The deck solves with
KLU, which gave the sparse default's figures to the last digit at typ in 146.9 s against 159.4 s,
the two started together. A 15 ps largest step moved range_ps by 6.6 ps at fast, so the step stays
at 12 ps.

| figure | typ, 124 ns | typ, 91 ns | slow, 124 ns | slow, 91 ns | fast, 124 ns | fast, 91 ns |
|---|---|---|---|---|---|---|
| min_step_ps | 4.74 | 3.97 | 12.17 | 12.23 | 1.77 | 1.85 |
| max_step_ps | 11.05 | 11.52 | 17.90 | 17.59 | 8.36 | 8.58 |
| range_ps | 2527.6 | 2528.7 | 3504.1 | 3505.1 | 1854.7 | 1854.4 |
| short_cycles | 0 | 0 | 0 | 0 | 0 | 0 |
| CPU s (user and system) | 196.4 | 146.4 | 222.4 | 128.1 | 202.9 | 129.6 |

The figures come from `signoff sim -j 1 --out build/DIR signoff/tram_line.toml delay --corner
CORNER` under `/usr/bin/time -v`, while three or four simulations of other work shared the eight
cores. Over the three corners the CPU fell from 621.7 to 404.1 s, and the previous and the present deck,
started together at slow, took 237.6 and 137.5 s. The steps move by at most 0.77 ps and the span by 1.15 ps. That lies
within the bench's own numerical error. One fine code's delay differs by 1 to 6 ps between the four
taps that carry it, a largest step of 11.9 ps instead of 12 ps moved single taps by up to 0.5 ps and
max_step_ps by 0.53 ps, and the smooth clock, which changes where the time points fall, moved the
later taps by up to 1.2 ps.

The step across a coarse boundary is the tap step less seven fine steps. It stays inside 0 to
20 ps at every corner only when the taps are equal to a few picoseconds and the fine-to-tap ratio
lies between 0.11 and 0.143.

Results of `signoff sim --out build/delay_a2/CORNER signoff/tram_line.toml delay --corner CORNER` on
the schematic with estimated wire loads. The crossed corners are `--corner slow --at temp=-40` (ss,
1.14 V, -40 C) and `--corner fast --at temp=125 --at vdd=1.14` (ff, 1.14 V, 125 C), whose folders
are build/delay_a2/ss_cold and build/delay_a2/ff_hot. The delay path holds no kit resistor or
capacitor, so the corners of transistors against passives repeat slow and fast. even_odd and
odd_even are the mean coarse steps from an even tap to the next odd tap and back, computed from the
tap delays below. fine_ratio is the mean fine step over the mean tap step, and the boundary figures
are the smallest and largest walked steps across a tap boundary. cpu_s is the CPU time that ngspice
reports for the transient.

| figure | typ | slow | fast | ss, -40 C | ff, 1.14 V, 125 C |
|---|---|---|---|---|---|
| min_step_ps | 5.0 | 12.2 | 1.9 | 8.6 | 5.5 |
| max_step_ps | 11.1 | 18.0 | 8.3 | 14.4 | 10.0 |
| range_ps | 2527 | 3504 | 1854 | 3438 | 2331 |
| short_cycles | 0 | 0 | 0 | 0 | 1 |
| coarse_step_ps | 79.2 | 110.0 | 58.0 | 107.8 | 73.1 |
| coarse_min_step_ps | 77.3 | 107.2 | 57.0 | 105.6 | 72.0 |
| coarse_max_step_ps | 80.8 | 112.3 | 58.8 | 110.2 | 74.4 |
| even_odd | 79.9 | 110.5 | 58.2 | 108.2 | 73.5 |
| odd_even | 78.4 | 109.5 | 57.8 | 107.3 | 72.6 |
| fine_step_ps | 10.3 | 13.5 | 7.9 | 13.9 | 9.5 |
| fine_ratio | 0.130 | 0.123 | 0.136 | 0.129 | 0.130 |
| boundary_min_ps | 5.0 | 12.9 | 1.9 | 8.6 | 5.5 |
| boundary_max_ps | 8.5 | 18.0 | 3.6 | 13.2 | 7.9 |
| deskew_min_step_ps | 10.6 | 8.6 | 7.6 | 10.8 | 9.6 |
| deskew_max_step_ps | 12.4 | 15.5 | 10.3 | 20.4 | 10.4 |
| tap0_delay_ps | 512.6 | 724.8 | 366.6 | 719.5 | 459.8 |
| fine0_delay_ps | 301.9 | 430.1 | 213.1 | 412.8 | 273.4 |
| cpu_s | 434 | 443 | 472 | 521 | 496 |

The one short cycle at ff, 1.14 V, 125 C is not a tap step. The walk ends at 120.02 ns, when every
select returns and the tap jumps from 31 to 0, and at that corner div4's first counted edge falls
at 24.1 ns, so the 25th rising edge (121.84 ns) is the first after the jump, 3.73 ns after the
one before. Every interval during the walk lies between 4.07 and 4.15 ns. At fast the same jump
falls inside the window and gave a long interval (4.26 ns). The bench now counts only the edges
before the walk ends, and with clock_split in place of the previous split copies it gives at
slow 12.2 ps smallest step, 17.9 ps largest, 3504 ps span and no short cycle (`signoff sim -j 1
--out build/chk/delay_slow signoff/tram_line.toml delay --corner slow`), and at ff, 1.14 V, 125 C
5.2 ps, 10.1 ps, 2331 ps and no short cycle (the same with `--corner fast --at temp=125 --at
vdd=1.14`). The table above was run with the previous split copies.

The tap delay runs from the bench's clock input (ckin) to out, and fine0_delay_ps from out to the
output of delay_fine at code 0. The delay from ckin to the output of delay_fine at walked code
8c + f is the delay of tap c plus fine0_delay_ps plus the delay of fine code f below.

Tap delays (ps).

| tap | typ | slow | fast |
|---|---|---|---|
| 0 | 512.6 | 724.8 | 366.6 |
| 1 | 593.0 | 834.3 | 424.7 |
| 2 | 670.7 | 945.2 | 482.2 |
| 3 | 751.4 | 1056.1 | 540.5 |
| 4 | 828.7 | 1163.4 | 598.5 |
| 5 | 908.9 | 1273.4 | 656.7 |
| 6 | 987.0 | 1383.9 | 714.5 |
| 7 | 1067.3 | 1495.5 | 772.9 |
| 8 | 1145.4 | 1603.7 | 829.9 |
| 9 | 1225.4 | 1714.1 | 888.2 |
| 10 | 1303.9 | 1824.4 | 945.9 |
| 11 | 1383.7 | 1934.7 | 1004.2 |
| 12 | 1461.7 | 2045.1 | 1062.0 |
| 13 | 1542.3 | 2154.0 | 1120.4 |
| 14 | 1621.0 | 2263.1 | 1178.2 |
| 15 | 1701.8 | 2375.4 | 1236.8 |
| 16 | 1779.7 | 2484.8 | 1294.5 |
| 17 | 1860.1 | 2594.5 | 1352.8 |
| 18 | 1938.0 | 2704.3 | 1410.9 |
| 19 | 2018.2 | 2816.0 | 1468.6 |
| 20 | 2096.4 | 2925.1 | 1527.2 |
| 21 | 2175.2 | 3034.4 | 1584.8 |
| 22 | 2254.7 | 3143.2 | 1642.8 |
| 23 | 2335.1 | 3254.8 | 1700.6 |
| 24 | 2413.3 | 3364.7 | 1759.3 |
| 25 | 2492.0 | 3474.9 | 1817.5 |
| 26 | 2571.8 | 3584.6 | 1875.4 |
| 27 | 2651.8 | 3695.1 | 1933.5 |
| 28 | 2731.3 | 3805.8 | 1991.0 |
| 29 | 2809.9 | 3916.1 | 2049.6 |
| 30 | 2889.0 | 4024.2 | 2107.1 |
| 31 | 2967.4 | 4134.5 | 2165.9 |

Fine delays over code 0 (ps), each the mean of the four taps that carried the code.

| fine code | typ | slow | fast |
|---|---|---|---|
| 0 | 0.0 | 0.0 | 0.0 |
| 1 | 9.2 | 12.2 | 7.7 |
| 2 | 19.3 | 25.5 | 15.3 |
| 3 | 29.6 | 38.6 | 23.3 |
| 4 | 40.7 | 52.4 | 31.6 |
| 5 | 51.0 | 66.1 | 39.4 |
| 6 | 61.5 | 80.4 | 47.1 |
| 7 | 72.3 | 94.3 | 55.2 |
| 8 | 84.7 | 109.8 | 65.5 |
| 9 | 95.3 | 123.0 | 73.4 |
| 10 | 106.4 | 136.9 | 82.2 |
| 11 | 117.5 | 149.8 | 90.2 |
| 12 | 128.9 | 163.2 | 99.6 |
| 13 | 140.0 | 174.4 | 107.2 |
| 14 | 150.7 | 184.9 | 115.5 |
| 15 | 161.9 | 193.6 | 124.1 |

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
in the same hand run. The remaining difference between even and odd steps (even_odd and odd_even)
was largest at ss, 1.14 V and -40 C, 5.6 ps, in the walk before the t dummies (below).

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
whose fine copies hang on the real coarse output, gave 0.121 to 0.129 over the seven corners
before the t dummies (below). The replica's tap read 13 ps long at first because the coarse output stage hung on a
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

Duty loss along the line and in delay_fine
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the changes below, the high time along the path was measured in a copy of the clock_chain
run deck of each corner with the inner nodes saved (`ngspice -b run.sp` in build/stages/CORNER,
schematic). Each figure is the mean over the same ten periods, taken in the phase of the clock, so
an inverting node gives 1000 ps less its own high time. The change is that from the node above.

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

At slow the line lost 27 ps from clk_square to u31, a steady 0.76 ps for every pair of inverters,
and delay_fine 17 ps, of which the input buffer gave 13 ps. The two repeaters of the mux tree move
the high time by 14 ps each, in opposite directions, and cancel. Every inverter that takes a slow
edge (the repeaters, x0 behind the spine, the stages behind the switched nodes) lengthens its own
high output, which fits a trip point above mid-rail (at slow the line's falling edges take 41 ps
from 80 to 20 % against 39 ps for its rising edges).
In the line the u nodes carried the tap buffers and the t nodes did not, so the two inverters of a
pair differed in load and their rise-fall differences no longer cancelled. That drift changes sign
with the corner (0.33 ps a pair at typ, -0.76 at slow, -0.27 at fast), so no P/N ratio of the line
removes it at all three corners.

A duty corrector that senses the bit's own clk and clkb through the whole path was set aside for
its loop stability, its start-up and its run time, so the loss is removed where it arises. Two
changes were made, both sizes and dummy devices inside the cells with no new port. Each was run in
clock_chain at tap 31 (`signoff sim -j 1 --out build/CHAIN/CORNER signoff/tram_line.toml
clock_chain --corner CORNER`) and at tap 0, and in the delay testbench, on the schematic with
estimated wire loads. Tap 0 was run as a copy of the clock_chain run deck with the coarse selects
tied low (build/chain_tap0/CORNER for the present cells and build/chain_tap0_base/CORNER for the
cells before both changes, `ngspice -b run.sp`).

The sizes were found in hand-run copies of the clock_chain run deck (build/hand, `ngspice -b
run.sp`, schematic). For delay_fine, up to five more delay_fine copies hung on clk_coarse, each
behind its own clock_split with 52 fF on each pin, so the spine's far end carried up to 16 fF more
than in the testbench. The figure is the high time at the copy's output less that at clk_coarse
(code 15 unless noted).

| input buffer pmos / nmos (um) | typ (ps) | slow (ps) | fast (ps) |
|---|---|---|---|
| 1 / 0.5 (before) | -12.1 | -18.5 | -6.2 |
| 1 / 0.5, code 0 | -12.9 | -16.6 | -8.0 |
| 1 / 0.75 | 5.7 | 10.0 | 6.7 |
| 1 / 1 | 16.6 | 26.9 | 14.8 |
| 0.7 / 0.7 | 20.6 | 31.6 | 17.4 |
| 0.9 / 0.6 | 1.1 | 2.2 | 3.7 |
| 0.85 / 0.65 | 7.5 | 12.0 | 8.4 |
| 0.8 / 0.7 | 13.7 | 21.2 | 12.7 |
| 0.94 / 0.56 | -3.8 | -2.6 | 0.2 |
| 0.93 / 0.57 | -2.5 | -0.6 | 1.1 |
| 0.93 / 0.57, code 0 | -3.1 | -2.8 | -1.0 |
| 0.92 / 0.58 | -1.1 | 1.4 | 2.0 |

Attempt 1 set the input buffer of delay_fine to 0.925 um and 0.575 um, which keeps its 1.5 um of
gate on the spine and puts its trip point below mid-rail. It changes no switched node, so the
fine step stays. In clock_chain (build/chain_fine) delay_fine's own change fell to within 2 ps at
every corner, but at typ the coarse line's 8.1 ps was no longer cancelled, so the odd edge moved
from -3.1 to 7.0 ps there.

| figure at tap 31 (ps) | typ | slow | fast |
|---|---|---|---|
| coarse_added_ps | 8.1 | -28.3 | -8.7 |
| fine_added_ps | -1.6 | -2.0 | 1.7 |
| pin_added_ps | 19.6 | -11.1 | 2.9 |
| even_odd_added_ps | 7.0 | -30.7 | -5.4 |
| split_added_ps | 0.5 | -0.4 | 1.6 |

The delay bench with attempt 1 alone was run from copies of the bench's run deck with the
attempt's netlists (build/att1_delay/CORNER, `ngspice -b run.sp`, schematic):

| delay row | typ | slow | fast | limit |
|---|---|---|---|---|
| delay_monotonic (min_step_ps) | 6.1 | 9.3 | 3.8 | above 0 |
| delay_step (max_step_ps) | 8.7 | 16.8 | 6.3 | at most 20 |
| delay_glitch (short_cycles) | 0 | 0 | 0 | 0 |
| delay_range (range_ps) | 1963 | 2746 | 1448 | at least 500, 900 at fast by the architecture |
| fine_ratio | 0.126 | 0.120 | 0.129 | 0.11 to 0.143 |

Every row is met, and the figures lie within 0.9 ps of the walk before the change. By itself
attempt 1 would not have been kept, because typ moved away from half a period.

For delay_coarse the drift of the line is the change of high time from u8 to u31 over those 23
pairs, and the pair delay is the delay from u8 to u9. The first row is from the stage table of the
cells before the change.

| load on every t node | drift typ (ps a pair) | slow | fast | pair delay typ (ps) | slow | fast |
|---|---|---|---|---|---|---|
| none (before) | 0.33 | -0.76 | -0.27 | | | |
| tap buffer copy, output open | 0.29 | 0.61 | 0.25 | 79.8 | 110.9 | 58.3 |
| the same, output on an off leaf switch and a 1.5 um nmos gate | 0.10 | 0.13 | 0.08 | 78.7 | 109.5 | 57.5 |
| the same, output on an off leaf switch and 4 fF | -0.02 | -0.07 | -0.03 | 78.3 | 108.9 | 57.3 |
| the same, output on two off leaf switches and 2 fF (this design) | -0.01 | -0.05 | -0.02 | 78.5 | 109.2 | 57.4 |

The copy with its output open turned the drift over at slow and fast and left typ where it was,
which fits a copy that draws more Miller charge than the tap buffer, whose output carries a leaf
switch and a wire. The typ drift hardly moves with the copy's gate and follows its output load. With
the output loaded as a tap is loaded, the drift stays within 0.05 ps a pair at every corner. The
first of these hand runs named the copies' outputs d0 to d31, which are also the data nodes of the
select flops, so coarse_out lost edges at fast. The outputs are now stub0 to stub31.

Attempt 2 put that copy on every t node, which lengthens each tap by about 28 %. The fine unit
loads were raised by the same factor and a little more (0.4 and 0.8 um to 0.52 and 1.04 um), so
the fine-to-tap ratio stays inside its window. The figures below are of attempts 1 and 2
together (build/chain_a2, build/delay_a2, and the tap 0 copies).

| figure (ps) | tap | typ, before | typ | slow, before | slow | fast, before | fast |
|---|---|---|---|---|---|---|---|
| coarse_added_ps | 31 | 8.1 | -2.6 | -28.3 | -4.9 | -8.7 | -0.9 |
| fine_added_ps | 31 | -11.4 | -0.7 | -17.3 | 4.0 | -5.5 | 2.5 |
| even_odd_added_ps | 31 | -3.1 | -3.1 | -46.5 | -0.6 | -12.9 | 3.2 |
| coarse_added_ps | 0 | -2.5 | -1.6 | -2.6 | -1.4 | -0.4 | -0.3 |
| fine_added_ps | 0 | -11.2 | -0.6 | -14.6 | 6.4 | -5.4 | 2.9 |
| even_odd_added_ps | 0 | -13.5 | -2.1 | -17.5 | 5.4 | -4.3 | 4.1 |

| delay row | typ | slow | fast | limit |
|---|---|---|---|---|
| delay_monotonic (min_step_ps) | 5.0 | 12.2 | 1.9 | above 0 |
| delay_step (max_step_ps) | 11.1 | 18.0 | 8.3 | at most 20 |
| delay_glitch (short_cycles) | 0 | 0 | 0 | 0 |
| delay_range (range_ps) | 2527 | 3504 | 1854 | at least 500, 900 at fast by the architecture |
| fine_ratio | 0.130 | 0.123 | 0.136 | 0.11 to 0.143 |

Every delay row is met at the three corners, with 2.0 ps left on delay_step at slow and 1.9 ps on
delay_monotonic at fast. At ss, 1.14 V, -40 C the walk meets all four, and at ff, 1.14 V, 125 C it
counts one short clk_250 cycle, which is the jump from tap 31 back to tap 0 after the walk's end
(results). The fine-to-tap ratio now spreads from 0.123 to 0.136 (0.121 to 0.129 before),
because the stub's junctions and wire are fixed capacitance while the unit loads are gate
charge. The odd slicer's edge moved closer to half a period at both taps and every corner but one.
At tap 31 and typ it is -3.09 ps against -3.08 ps before, where the coarse line's 8.1 ps used to
cancel most of delay_fine's -11.4 ps. At tap 0 and typ, where no such cancelling took place, it
moved from -13.5 to -2.1 ps, so both changes are kept.

The fine stage was run again in the hand-run deck with the present cells, varying the line
inverter behind x2 (x3, 3 um of gate kept):

| x3 pmos / nmos (um) | code | typ (ps) | slow (ps) | fast (ps) |
|---|---|---|---|---|
| 2 / 1 (this design) | 15 | -1.0 | 3.0 | 2.4 |
| 1.8 / 1.2 | 15 | -18.9 | -22.5 | -11.1 |
| 2.2 / 0.8 | 15 | 18.4 | 31.5 | 16.3 |
| 2 / 1 (this design) | 0 | -3.0 | -1.9 | -0.5 |
| 1.8 / 1.2 | 0 | -14.3 | -18.5 | -9.0 |

The heavier unit loads slow the edges of x1 and x2 at code 15, and delay_fine's own change at
slow and fast left the 2 ps either way that attempt 1 had reached (4.0 and 2.5 ps at tap 31). It
also grows at slow with the high time that the stage receives, by about 2 ps from the line as
built to the balanced line. The input buffer and x3 move typ, slow and fast in nearly the same
proportion (1 to 1.4 or 1.6 to 0.75), while the fine stage at tap 31 needs -2 to -6 ps at slow
with no more than -1.3 ps at typ. No size of those two puts all three corners within 2 ps, so the
input buffer stays at attempt 1.

The fine codes now span 194 ps at slow and 124 ps at fast (161 and 93 ps before), so the deser
bench was run again with both changes (`signoff sim --out build/deser_a2/CORNER
signoff/tram_line.toml deser --corner CORNER`, schematic), and it met every row:

| figure | typ | slow | fast | limit |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | at most 0 |
| words compared | 24 | 24 | 24 | at least 24 |
| groupings | 1 | 1 | 1 | at most 1 |
| setup_ps | 294.4 | 217.2 | 348.2 | at least 150 |
| hold_ps | 359.4 | 324.6 | 399.0 | at least 150 |
| master_ps | 269.2 | 174.9 | 331.5 | at least 150 |
| strobe_setup_ps | 274.4 | 180.6 | 333.5 | at least 150 |
| strobe_hold_ps | 255.4 | 367.3 | 191.2 | at least 150 |

The first lane run at slow with the t dummies stopped in the model's clock delay run ("a delay
stage took longer than a clock period"). That run lasted 3.8 ns and follows the tap edges from the
first clock edge, and u31 now falls about 3.5 ns after the clock input at slow, past the run's end.
The run now lasts 4.8 ns, and the first clock edge must leave 3.9 ns before the end.

With both changes the lane at slow (`signoff sim signoff/tram_line.toml lane --corner slow`,
transistor lane with the trained codes, coarse 12 and fine 7) compared its 127 bits without error:

| figure | slow |
|---|---|
| errors | 0 |
| bits | 127 |
| eye_height_mv | 352.41 |
| eye_width_ui | 0.9603 |
| energy_pj | 2.974 |
| phase_error_ps | 3.4 |

Its aperture run measured a duty error of -18.3 ps at the slicers, against -48.4 ps before (model
notes). That run is 22 ns long and the corrector has not settled in it, so the figure is not the
settled duty of the path.

The walk of the cells before attempt 2 (`signoff sim signoff/tram_line.toml delay --corner CORNER`,
schematic with estimated wire loads) is kept here for comparison. The crossed corners are `--corner
slow --at temp=-40` (ss, 1.14 V, -40 C) and `--corner fast --at temp=125 --at vdd=1.14` (ff, 1.14 V,
125 C). `--at` sets deck parameters only and refuses res and cap, so the two corners of transistors
against passives (ss, 1.14 V, 125 C with best-case resistors and capacitors, and ff, 1.26 V, -40 C
with worst-case ones) were run as corners added to a copy of the configuration. The delay path holds
no kit resistor or capacitor, and those two corners repeat slow and fast.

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
