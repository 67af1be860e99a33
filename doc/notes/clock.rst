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
on the last tap. Tap k is the output of pair k, and tap 0 is the shortest. Each tap node carries
the next inverter and one leaf of the mux, so every tap is loaded the same. sel[4:0] is converted
to Gray code by transmission-gate xors and retimed by five static flip-flops clocked from out
through two inverters. The 32:1 mux is a transmission-gate tree with the leaves in Gray order
(leaf p carries the tap whose Gray code is p), so one Gray bit moves the selection to an
adjacent tap, and every tap reaches out through five gates and the same nodes. Two inverters
restore the edge and drive the output. The cell holds 362 devices.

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
a clk_125 cycle (8.04 ns) from 0 to 31 through kit inverters, with div4 clocked from out. Sixteen
delay_fine inputs load out. The first eight run at fine codes 0 to 7 and drive the real clock
splitters (sg13g2_inv_4 and sg13g2_inv_8), with the slicer (40 fF) and deser4 (15 fF) clock inputs
as capacitors. The splitters of the other eight bits are 18 fF capacitors. Each tap's delay is the
mean of three edges late in its cycle, and each fine delay is the mean over all 96 edges. The
walked code is 8 x coarse + fine, and a clk_250 cycle counts as short when a rising or falling
interval is below 4 ns less the largest coarse step.

Results of `signoff sim signoff/tram_line.toml delay --corner typ` on the schematic with the
loads above (592 s of CPU). Slow and fast have not been run yet.

| figure | typ | limit |
|---|---|---|
| min_step_ps | 7.6 | at least 0 |
| max_step_ps | 55.2 | at most 20 |
| range_ps | 3334 | at least 500 |
| short_cycles | 0 | 0 |
| coarse_step_ps (mean) | 105.1 | |
| fine_step_ps (mean) | 10.9 | |
| tap0_delay_ps | 560 | |

| taps | delay at typ (ps) |
|---|---|
| 0 to 7 | 560, 656, 764, 866, 980, 1081, 1185, 1280 |
| 8 to 15 | 1405, 1499, 1616, 1706, 1824, 1917, 2033, 2140 |
| 16 to 23 | 2249, 2346, 2450, 2564, 2679, 2763, 2882, 2978 |
| 24 to 31 | 3108, 3196, 3290, 3397, 3529, 3620, 3728, 3817 |

The step across a coarse boundary ranges from 7.6 to 55 ps, because the taps vary from 84 to
130 ps while eight fine codes make 87 ps. The tap steps alternate between long and short, which is
either the mux or the 40 ps time step, and is not yet resolved.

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
