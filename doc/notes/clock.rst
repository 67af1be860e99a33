Receive clock path
==================

Design
------

The clock TIA output (about 0.6 V, ±250 mV, 1 GHz) is squared by clk_buffer, delayed by the
shared delay_coarse and by one delay_fine for each bit.

clk_buffer couples the input through a 100 fF cap_cmim onto the first of two squaring inverters.
That node is biased through a 50 kohm rppd from vb. A five-transistor OTA compares the RC
averages (20 kohm and 1 pF) of clk and clkb and drives vb, which carries 2 pF and sets the
loop's dominant pole. A 100 kohm rppd from vb to a self-biased replica of the first squarer
gives the loop a DC gain of about 4 and rests vb at the squarer's trip point, so the corrector
has one DC solution and starts balanced.

delay_coarse is a line of 64 inverters (1 um nmos, 2 um pmos, two fingers) with a dummy inverter
on the last tap. Tap k is taken at the first inverter of pair k (node u_k) by a tap buffer (1 um
nmos, 2 um pmos), so every line node carries the same load whichever tap is selected. sel[4:0] is
converted to Gray code by transmission-gate xors and retimed by five static flip-flops clocked
from out through two inverters. The 32:1 mux is a transmission-gate tree with the leaves in Gray
order (leaf p carries the tap whose Gray code is p), so one Gray bit moves the selection to an
adjacent tap, and every tap reaches out through five gates and the same nodes. Repeater inverters
after the second and the fourth level keep the tree at full swing at 1 GHz. Two inverters restore
the edge and drive the output. The cell holds 446 devices.

delay_fine contains an input buffer, the switched stage (the coarse line's inverter, loaded by
a second one as in the line, with 1, 2, 4 and 8 unit loads switched by code[3:0]) and an output
inverter that drives the clock splitters. A unit load is a 0.5 um nmos switch in series with a
1.3 um by 1.3 um cap_cmim. The cell holds 16 devices.

| cell | ports |
|---|---|
| clk_buffer | in clk clkb vdd vss |
| delay_coarse | in out sel[4] sel[3] sel[2] sel[1] sel[0] vdd vss |
| delay_fine | in out code[3] code[2] code[1] code[0] vdd vss |

The three cells are non-inverting from in to clk or out. code and sel are active high at the
cell pins.

Results
-------

The duty error is the high time of clk less 500 ps at typ with the 1 GHz sine behind 200 ohm.
The input carried a 20 mV second harmonic in phase with the crossings, which shifts both
crossings as a 20 mV offset would and survives the coupling capacitor.

| case | duty error (ps) |
|---|---|
| loop closed, 400 ns | 0.3 |
| loop open (vb held at its quiescent 617 mV in a copy of the netlist), 100 ns | 20.3 |

Delay walk
~~~~~~~~~~

The delay testbench drives delay_coarse from a kit inverter chain at 1 GHz and walks sel one tap
every 4.02 ns (about one clk_250 cycle) from 0 to 31 through kit inverters, with div4 clocked from
out. Eight delay_fine copies at fine codes 0 to 7 load out and drive the real clock splitters
(sg13g2_inv_4 and sg13g2_inv_8), with the slicer (40 fF) and deser4 (15 fF) clock inputs as
capacitors. The other eight fine inputs are a 24 fF capacitor. Each tap's delay is the mean of two
rising edges from 2.4 ns after its select moves, and each fine delay is the mean over those 64
edges. The walked code is 8 x coarse + fine, and a clk_250 cycle counts as short when a rising or
falling interval is below 4 ns less the largest coarse step.

The step across a coarse boundary is the tap step less seven fine steps. It stays inside 0 to
20 ps at every corner only when the taps are uniform to a few picoseconds and seven fine steps
make about 0.8 of a tap. In a hand-run replica of the line stage and of delay_fine, the ratio
of fine step to tap was 2 % higher at slow and 8 % lower at fast than at typ, because the fine
load is a cap_cmim while the line is loaded by its own devices.

Results of `signoff sim signoff/tram_line.toml delay --corner CORNER` on the schematic.

| figure | typ | slow | limit |
|---|---|---|---|
| min_step_ps | 6.6 | 3.6 | at least 0 |
| max_step_ps | 15.4 | 26.9 | at most 20 |
| range_ps | 1952 | 2740 | at least 500 |
| short_cycles | 0 | 0 | 0 |
| coarse_step_ps (mean) | 61.4 | 86.1 | |
| fine_step_ps (mean) | 7.02 | 10.01 | |
| tap0_delay_ps | 514 | 728 | |
| tap steps (ps) | 58.5 to 64.5 | 73.7 to 96.9 | |
| CPU (s) | 381 | 408 | |

Fast had not finished when these notes were written. At slow, max_step_ps fails on the coarse
boundaries. The steps from an even tap to the next odd tap average 92.7 ps and those from an odd
tap to the next even tap 79.1 ps, and the difference grows along the line, while at typ the two
average 61.9 and 60.8 ps. The cause is not yet found. Only g0 moves on an even-to-odd step, so
the g0 flop and the settling of the leaf level at slow are the first suspects.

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
Stepping every 4.02 ns halves the run with the same edges measured. The line keeps edges moving
at every instant, so the truncation error sets the time step and a longer maximum step saves
little.
