Slicer
======

Design
------

The slicer is a StrongARM latch followed by an output latch. The StrongARM
evaluates while ``clk`` is high and resets while ``clk`` is low. ``q`` is
high when ``inp`` is above ``inn`` and holds for the whole cycle.

In reset, pmos devices pull both latch nodes (``latch_p``, ``latch_n``) and
both drains of the input pair to vdd, a pmos between the latch nodes
equalises them, and a pmos on the top plate of every trim capacitor charges it
to vdd, selected or not. Every evaluation then starts from the same state,
whatever the last decision and the trim code. These devices and the tail put
about 68 um of gate on ``clk``, which must be driven as in rx_bit, by a kit
inv_8.

The input pair is nmos (32 um, l = 0.3 um) on a 48 um tail. Its gates sit at
the tia output, about 0.57 V at slow, where sg13_lv_nmos runs near threshold.
The kit's nmos has its highest threshold at the shortest lengths, so at 0.3 um
the pair carries about three times the current of a 0.15 um device at ss,
1.14 V and -40 C, and 1.4 times at ss, 125 C. The width is set by the tia,
whose output carries the gates of both slicers (see the design notes). The
cross-coupled pmos are 2 um, because their gates load the latch nodes more
than they speed the regeneration.

The output latch drives each output directly from the StrongARM. A pmos gated
by the falling latch node pulls its output up, and an nmos driven by a skewed
inverter from the other latch node pulls the opposite output down, so neither
edge waits for the other output. A weak cross-coupled inverter pair holds
``q`` and ``qb`` while the StrongARM is in reset. Each latch node also gates a
pmos of a third of the pull-up's width whose source and drain sit on the
opposite output, so the load that a latch node sees while both nodes fall
does not depend on which output is high.

Offset trim places cap_cmim loads on the drains of the input pair, built from
a unit of 1.14 um by 1.15 um, near the kit's smallest MIM plate (MIM.a sets the
1.14 um side, and a 1.14 um square stays under MIM.f's 1.30 um2 area). Bits
0 to 2 hold 1, 2 and 4 units. A larger group weighs more than its count of
units, so bit 3 holds 6 units and one plate of 1.14 um by 2.01 um (7.73
units), bit 4 holds 15 units and bit 5 holds 27 units and one plate of 1.14 um
by 1.77 um (28.5 units). Each capacitor has its bottom plate on vss and its
top plate reaches the drain through its own pmos switch (0.3 um a unit, as
many as the capacitor's units). A selected capacitor is charged to vdd in
reset and loads the drain over the whole integration. A switch that is off
isolates its capacitor, which its precharge device holds at vdd, so the switch
is never forward biased and code 0 loads neither side. ``trim[6]`` and
``trim[5:0]`` are decoded in the cell by static NAND gates into one active-low
enable for each side and bit.

Each drain also carries a fixed plate of 1.14 um by 4.4 um (8 fF). The unit
cannot be made smaller, and without this load one unit moved the trip point by
3.6 mV near code 0 at slow, which left no room for the carries under 4 mV.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - inp
     - in
     - replica level
   * - inn
     - in
     - tia output
   * - clk
     - in
     - evaluate while high
   * - trim[6:0]
     - in
     - trim[6] sign, trim[5:0] magnitude, through kit inverters
   * - q, qb
     - out
     - decision, held for the cycle
   * - vdd, vss
     - supply
     -

A positive code (``trim[6]`` high) loads the ``inn`` side and lowers the trip
point, so ``q`` goes high at a smaller ``inp - inn``. The code that cancels a
trip point of +x mV is therefore positive.

The schematic is drawn as the circuit reads. The tail is at the bottom with
the input pair, the cross-coupled nmos and pmos and the reset devices above
it, and the trim switches, plates and precharge devices hang from ``drain_p``
on the left and ``drain_n`` on the right. The output latch is placed above the
right bank and the trim decoders below the left one. Net labels are used only
for the ports, the supplies, the latch nodes where they reach the output
latch, ``sign_b`` and the decoder enables. Every internal net keeps the name
that the benches probe.

Results
-------

The slicer testbench loads ``q`` and ``qb`` with one deser4 each. Trip points
are binary searches of one evaluation a run over the codes -32, -31, -1, 0, 1,
7, 8, 15, 16, 31 and 32, at 0.5 mV resolution. ``trim_step_mv`` is
the largest of the steps from -32 to -31, -1 to 0, 0 to 1, 7 to 8, 15 to 16 and
31 to 32, which holds every carry of the positive bank and the sign change.
The trim range at codes -63 and +63 has a testbench of its own, slicer_trim,
with the same circuit, load, clock and search, so that the planted trim fault
reruns only those two searches.

Testbench run time
~~~~~~~~~~~~~~~~~~

Every evaluation of a search is a run of its own, which starts from the
operating point with the clock low, so no decision depends on the one before.
Codes -32, -1, 7, 15 and 31 (and -63 and +63 in slicer_trim) search the whole
window of ±256 mV in ten steps, and each other code searches 16 mV on either
side of the code before it in six. The memory case searches 8 mV on either
side of code 0's trip point in seven steps, with a 5 ps time step.

ngspice's own accounting (``rusage`` in the deck, typ) puts about 2.5 ms into
each Newton iteration, most of it in the device load, and the two deser4 loads
hold 400 of the bench's 520 transistors. A trip run takes about 143 iterations for
its operating point (dynamic gmin stepping from zero) and 145 for its
transient, and a memory run 143 and about 1100. Of the 48,800 iterations of
the slicer bench at typ, the trip searches take 55 %, the memory cases 36 % and
clock to q 9 %.

Two changes cut the CPU without changing a figure. The clock's first rising
edge comes at 0.1 ns instead of 0.5 ns, with every later edge, input step and
read 0.4 ns earlier, because nothing moves before that edge. The time steps
after it are the same as before, and every trip point of the slicer bench, both
memory trip points and clock to q to 0.001 ps came out equal at typ, slow and
fast. Only ``q``, ``qb``, ``clk`` and ``vdd`` are saved. The trip runs give
their 20 ps step cap explicitly, because ngspice would cap a 0.6 ns run at
12 ps.

Other cuts were not taken. One transient shared by the evaluations of a search,
as in the offset bench, would start each evaluation from the last decision and
move a trip point by up to half the memory (8 mV at slow). Other gmin settings
shorten the operating point but leave the output latch in another state (with
``gminfactor=100`` ``q`` starts at vdd and ``qb`` at 0, where the default leaves
both at 0.58 V). The sparse solver is kept, because KLU moved two trip points by
0.5 mV in an earlier test, and so is the 5 ps step of the memory case.

CPU seconds are user plus system time of ``/usr/bin/time -v signoff sim -j 1
CONFIG BENCH --corner CORNER``. The slicer bench before and after ran at the same
time at each corner, beside another worker's lane and model runs on the 8 cores.

.. list-table:: Slicer testbenches, CPU seconds
   :header-rows: 1

   * - testbench
     - typ
     - slow
     - fast
     - sum
   * - slicer with codes ±63, 0.5 ns first edge (before)
     - 147.0
     - 132.1
     - 143.9
     - 423.0
   * - slicer
     - 111.1
     - 103.8
     - 112.6
     - 327.5
   * - slicer_trim
     - 17.4
     - 13.5
     - 14.3
     - 45.2
   * - slicer_trim with the trim fault
     - 16.6
     - 12.8
     - 14.6
     - 44.0

The trim fault used to rerun the whole slicer bench at every corner, which takes
about as long as the clean bench (not measured on the patched cells), so the
bench and its fault came to about 850 s. They now come to 417 s. On the patched
cells slicer_trim gives ``trim_neg_mv`` of 73.75, 85.75 and 72.75 mV at typ,
slow and fast.

Present cell
~~~~~~~~~~~~

The figures are schematic with estimated wire loads, from ``signoff sim
build/dev/slicer.toml slicer --corner CORNER`` at typ, slow and fast,
``--corner slow --at temp=-40 --at vdd=1.14`` and ``--corner fast --at
temp=125 --at vdd=1.14``. build/dev/slicer.toml is signoff/tram_line.toml with
the cells read from build/dev/cells, whose slicer netlist held exactly the
devices and wire loads of the tree's.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - slow, -40 C
     - fast, 125 C, 1.14 V
   * - clk_q_ps (10 mV, worse edge)
     - 174.4
     - 241.1
     - 127.6
     - 254.4
     - 144.9
   * - offset_mv (code 0)
     - -1.5
     - -1.5
     - -1.5
     - -1.0
     - -1.5
   * - trim_pos_mv (code +63)
     - 139.75
     - 156.75
     - 134.75
     - 96.75
     - 187.25
   * - trim_neg_mv (code -63)
     - 139.75
     - 157.75
     - 134.75
     - 96.75
     - 187.25
   * - trim_step_mv
     - 3.25
     - 3.75
     - 3.25
     - 2.25
     - 4.75
   * - memory_mv
     - 0.125
     - 0
     - 0.25
     - 2.25
     - 0

Every row holds at typ, slow and fast, and clk_q_ps holds 250 ps at slow by
9 ps. At ss, 1.14 V and -40 C the slicer now decides in 254 ps at 10 mV
(366 ps before) and every trip point is a finished decision, but the trip
point at code 0 is -2.06 mV after a high decision and +0.19 mV after a low
one, 2.25 mV of memory. At ff, 1.14 V and 125 C the trim is at its strongest
(187 mV at code 63) and the step from -1 to 0 is 4.75 mV. At slow and at
both crossed corners code 0 lies 1.0 to 1.75 mV below the line through codes
-1 and +1 (at slow -1.5 mV against +2.25 and -2.25 mV), so the step from -1 to
0 is the larger of the two at the sign change. The design notes give the cause.

The model's trim deck resolves every code at typ, slow and fast (``signoff sim
signoff/tram_line.toml trim --corner CORNER``). Its range is 136.2 mV at typ,
144.9 mV at slow and 143.7 mV at fast, each on the negative side.

The offset bench at slow (``signoff sim signoff/tram_line.toml offset --corner
slow --samples 4``) gives residuals of 1.75 to 3.75 mV, untrimmed offsets of 7
to 15 mV and accepted codes of -5 to -3. Its check held 0.25 mV outside the
bracket on sample 1 only and 0.75 mV outside on samples 2 to 4
(memory_bound_mv 2), where the earlier cell held at 0.25 mV on all 30 slow
samples. At typ and fast (four samples each, ``signoff sim -j 1
signoff/tram_line.toml offset --corner CORNER --samples 4``) the check held at
0.25 mV on every sample, with residuals of 0.75 to 3.25 mV and untrimmed
offsets of 9 to 15 mV at typ and 11 to 19 mV at fast. The testbench's memory
case alone at the front end's common mode (0.568 V from ideal sources, hand deck build/dev/quickmem.sp, ``signoff sim
build/dev/slicer.toml quickmem --corner slow``) gives 0.125 mV, so the added
memory reaches the slicer through the front end. The input pair has 2.7 times
the gate area of the earlier one and kicks back harder into the tia and the
replica, which is the likely path. It was not analysed further.

The lane at slow (``signoff sim signoff/tram_line.toml lane --corner slow``,
schematic) trained both slicers of its bit to code -5 and received 127 bits
with no error, with an eye of 322.7 mV by 0.958 UI and 2.609 pJ a bit.

These figures had the wire estimate of a 30 um by 26 um cell (4 fF on each
drain, 1.5 fF on each latch node, 1 fF on q and qb), which the drawn cell
exceeds several times (see the layout notes).

Drawn wire loads
~~~~~~~~~~~~~~~~

cells/slicer.wires.spice now holds the wiring of the drawn slicer (layout of
commit d63e9de), every coupling of the extraction as a capacitor between its
own two nets. The 226 couplings under 0.05 fF (3.8 fF in all) are left out.
The device sizes and trim weights are unchanged. With these loads the
schematic gives the figures below (``signoff sim signoff/tram_line.toml slicer --corner CORNER -j
1``).

.. list-table:: Slicer testbench, schematic with the drawn wiring
   :header-rows: 1

   * - figure
     - limit
     - typ
     - slow
     - fast
   * - clk_q_ps
     - at most 250 at slow
     - 270.6
     - 375.8
     - 193.3
   * - trim_pos_mv, trim_neg_mv
     - at least 90
     - 117.25, 116.75
     - 83.75, 136.75
     - 113.25, 113.75
   * - trim_step_mv
     - at most 4
     - 3.75
     - 15.75
     - 3.75
   * - memory_mv
     - at most 0.5
     - 1.0
     - 15.875
     - 0.125

Slow misses clock to q, the positive range, the largest step and memory, and
typ misses memory by 0.5 mV. The extracted cell gives 360.3 ps, 98.75 mV and
98.25 mV, 15.75 mV and 13.375 mV at slow and meets every trim row at typ (see the
layout notes), so the schematic runs 13 to 16 ps slower than the extraction. The
cause of that difference was not traced. An earlier version of the file put
each net's whole wiring on ground, which gave 320.1 ps, a step of 7.25 mV and
8.25 mV of memory at slow, and steps of 4.25 mV at typ and 5.25 mV at fast.

The slow corner was probed on the extracted netlist itself, each trial a copy
of it with one change (``signoff sim`` on a scratch configuration at slow). The
first five rows are from the layout of commit 9838c6f, the last three from
commit d63e9de.

.. list-table:: Trials on the extracted slicer at slow
   :header-rows: 1

   * - trial
     - clk_q_ps
     - trim_step_mv
     - memory_mv
   * - layout of 9838c6f as drawn
     - 364.0
     - 15.75
     - 15.875
   * - drain plates C13 and C14 cut to one unit (A)
     - 365.3
     - 15.75
     - 15.875
   * - A without the wiring of q, qb, down_q and down_qb
     - 316.1
     - 3.75
     - 1.5
   * - A with 3 um output pull-ups and pull-downs and 1.0 um balance pmos
     - 349.0
     - 15.75
     - 15.375
   * - A with 4 um output devices and 1.3 um balance pmos
     - 351.6
     - 9.25
     - 15.25
   * - layout of d63e9de as drawn
     - 360.3
     - 15.75
     - 13.375
   * - cross nmos 8 um and cross pmos 4 um
     - 336.6
     - 9.25
     - 8.25
   * - without the wiring of clk
     - 369.5
     - 11.75
     - 10.75

The drain load does not set the delay at slow, and neither does the clock's
wiring. The output stage's wiring and the regeneration of the latch nodes do.
Wider output devices load ``down_q`` and the latch nodes as much as they gain,
and a cross-coupled pair of twice the width gains 24 ps. The step and the memory
fall with the delay, which suggests that decisions near the trip point no longer
finish within the half period at slow, so the bench reads the previous state.
No trial reached 250 ps, and none was adopted. A faster output stage, for
example one driven from buffered latch nodes, and a latch sized for 15 fF of
wiring are the next steps; each needs every corner of the slicer, offset and
lane benches again.

Third attempt at slow
~~~~~~~~~~~~~~~~~~~~~

The third attempt sized the core on copies of the extracted slicer (layout of
commit d63e9de, 383.1 fF of wiring, extracted again for these runs) before
drawing anything. The extraction was made with ``signoff run -j 1 --only
drc,lvs,pex`` on a configuration of the slicer alone, as in the layout notes, and passed DRC and
LVS. Each copy multiplies devices of the extraction with m and keeps their
drawn wiring, which the wider devices would enlarge. Every run is ``signoff sim
CONFIG slicer --corner slow -j 1``, where CONFIG is signoff/tram_line.toml with
a ``[[cell]]`` slicer whose netlist is the copy.

.. list-table:: Trials on the extracted slicer at slow, third attempt
   :header-rows: 1

   * - trial
     - clk_q_ps
     - trim_step_mv
     - memory_mv
     - trim_pos_mv, trim_neg_mv
   * - cross nmos 8 um, cross pmos 4 um, latch reset 3 um (B)
     - 338.5
     - 15.75
     - 9.0
     - 96.75, 128.25
   * - B with a 72 um tail (C)
     - 321.4
     - 15.75
     - 7.875
     - 92.75, 129.25
   * - cross nmos 12 um, cross pmos 6 um, latch reset 3 um, 96 um tail (D)
     - 306.3
     - 15.75
     - 5.625
     - 106.25, 128.25
   * - C without the wiring of q, qb, down_q and down_qb
     - 276.1
     - 5.25
     - 4.0
     - 120.75, 129.75
   * - D without the wiring of q, qb, down_q and down_qb
     - 253.0
     - 6.25
     - 8.0
     - 110.25, 126.75
   * - C with the output pull-ups and balance pmos removed and 1.2 um holder pmos
     - 452.9
     - 3.75
     - 15.875
     - -85.75, 140.25
   * - D with a 1.5 um latch reset, without the output wiring
     - 300.0
     - 8.75
     - 9.875
     - 128.75, 137.25

A step of 15.75 mV is the edge of the bench's search window, so at least one
code lies more than 16 mV from the code before it or had not finished its
decisions when they were read. Each step in the latch devices or the tail gains
15 to 25 ps, and the output wiring is worth another 45 to 53 ps. Without the
output wiring the 3 um latch reset gains 47 ps over the 1.5 um one. Only the
largest sizes without any output wiring come near 250 ps, and even there the
step and the memory miss. With the output stage reduced to nmos pull-downs and
the holders, ``q`` rises only through the holder pmos and the positive trim no
longer works. The memory does not follow the delay alone (8.0 mV at 253 ps
against 4.0 mV at 276 ps). Every trial also puts code 0 at +2 to +5.5 mV, and
the two trim ranges differ by 9 to 35 mV, where the schematic is symmetric, so
the drawn wiring of the two sides is not balanced. A copy of D with the output
stage gated through two inverters on each latch node (0.6 um and 0.3 um,
then 2 um and 1 um) left ``q`` between 0.52 and 0.86 V and gave no trip point. That
copy was not checked further, so the buffered output is still untried. None of
these sizes was drawn, and the cell is unchanged.

Earlier states
~~~~~~~~~~~~~~

Schematic, on a copy of signoff/tram_line.toml with two corners added (below),
as ``signoff sim COPY slicer --corner CORNER`` for typ, slow and fast, ``--corner slow --at temp=-40`` (ss, 1.14 V, -40 C) and
``--corner fast --at temp=125 --at vdd=1.14`` (ff, 1.14 V, 125 C). slow_bcs
(ss, 1.14 V, 125 C) and fast_wcs (ff, 1.26 V, -40 C) cross the resistor and
capacitor corners against the transistors, as corners of a design
configuration, because ``--at`` does not reach the model corners of resistors
and capacitors. The cell is an earlier state, with the 4 um drain reset and
the precharge device on each trim capacitor but no latch equaliser, no balance
devices and the 24 um tail.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - slow, -40 C
     - fast, 125 C, 1.14 V
     - slow_bcs
     - fast_wcs
   * - clk_q_ps (10 mV, worse edge)
     - 211
     - 271
     - 161
     - 395
     - 149
     - 259
     - 153
   * - offset_mv (code 0)
     - -1.0
     - -1.0
     - -1.0
     - -0.5
     - -1.0
     - -1.0
     - -1.0
   * - trim_pos_mv (code +63)
     - 123.3
     - 135.8
     - 123.3
     - 155.3
     - 165.8
     - 129.8
     - 134.3
   * - trim_neg_mv (code -63)
     - 123.3
     - 135.8
     - 123.3
     - 155.3
     - 165.8
     - 129.8
     - 134.3
   * - step 7 to 8 (mV)
     - 3.25
     - 3.25
     - 3.25
     - 1.25
     - 4.25
     - 3.25
     - 3.75
   * - step 15 to 16 (mV)
     - 2.75
     - 3.25
     - 2.75
     - 0.25
     - 3.75
     - 3.25
     - 2.75
   * - step 31 to 32 (mV)
     - 2.75
     - 3.25
     - 1.75
     - 2.25
     - 2.25
     - 3.25
     - 2.25
   * - step -32 to -31 (mV)
     - 2.25
     - 3.75
     - 1.75
     - 8.25
     - 1.75
     - 3.25
     - 1.75
   * - trim_step_mv
     - 3.25
     - 3.75
     - 3.25
     - 8.25
     - 4.25
     - 3.25
     - 3.75
   * - CPU s (whole bench)
     - 121
     - 141
     - 121
     - 171
     - 115
     - 139
     - 165

The range holds ±90 mV with margin at every corner. The step holds 4 mV except
at two corners. At ff, 1.14 V and 125 C the step from 7 to 8 is 4.25 mV, where
the trim acts hardest (166 mV at code 63) and an ordinary step near code 8 is
already about 3.5 mV. At ss, 1.14 V and -40 C the slicer takes 395 ps from clock to q at
10 mV, so decisions near the trip point are not complete when the bench reads
them, and the trip points of codes 7 to 16 (-11.8 to -18.0 mV) and the step
from -32 to -31 are not those of a working trim. The first lane's cell did not
simulate there at all (the operating point and then the time step failed).
clk_q_ps at slow is 271 ps against the 250 ps budget. It was 240 ps before the
4 um drain reset and the precharge devices.

A later state of the cell (3 um drain reset, 48 um tail and a device between
the latch nodes) gave 4.25 mV at slow from 15 to 16 and from 31 to 32 in a run
of the carries alone (codes 7, 8, 15, 16, 23, 24, 31, 32, 47, 48 and 63), and
at most 3.25 mV at typ. The weights of bits 3 to 5 must be checked again once
the cell settles.

Reset and memory
~~~~~~~~~~~~~~~~

The testbench drives ``clk`` through a kit inv_4 and inv_8, the clock split of
rx_bit. Its memory case forces one evaluation high, or low, with 50 mV and then
searches the trip point of the next evaluation at code 0, in seven steps to
0.125 mV with a 5 ps step limit. ``memory_mv`` is the distance between the
trip point after a high and after a low decision.

The figures below are those of the cell before the 0.3 um input pair (3 um drain reset,
precharge devices of 1, 1, 2, 4, 8 and 16 units of 0.15 um for bits 0 to 5, a
1 um latch equaliser, 0.7 um balance devices and a 48 um tail), schematic,
from ``signoff sim build/dev/slicer.toml slicer --corner CORNER`` at typ, slow
and fast, ``--corner slow --at temp=-40 --at vdd=1.14`` and ``--corner fast
--at temp=125 --at vdd=1.14``. build/dev/slicer.toml is signoff/tram_line.toml
with the cells netlisted into build/dev/slicer/cells.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - slow, -40 C
     - fast, 125 C, 1.14 V
   * - clk_q_ps (10 mV, worse edge)
     - 193
     - 248
     - 146
     - 366
     - 137
   * - offset_mv (code 0)
     - -1.0
     - -1.5
     - -1.0
     - -0.5
     - -1.5
   * - trim_pos_mv (code +63)
     - 128.3
     - 142.8
     - 127.8
     - 64.3
     - 175.3
   * - trim_neg_mv (code -63)
     - 128.3
     - 141.3
     - 127.8
     - 63.8
     - 175.3
   * - trim_step_mv
     - 3.25
     - 4.25
     - 3.25
     - 5.75
     - 4.75
   * - memory_mv
     - below 0.125
     - 0.375
     - 0.125
     - 10.4
     - 0.125

The reset levels come from a hand deck with the offset bench's front end
(build/dev/slicer/reset_final.sp, ``signoff sim build/dev/slicer.toml
reset_final`` at the same five corners, schematic). The input is ±250 mV and
alternates the decision every clock, at codes 0, +63 and -63. The table gives
the lowest of the drains, the latch nodes and the top plates of bits 0, 4 and
5, 15 ps before the clock source rises. The lowest node at slow is the drain
whose input device is driven hardest (1.118 V), and the latch nodes meet
within 0.3 mV. The first lane's cell reached 43 % at slow (a selected
capacitor at 0.49 V, its drain at 0.67 V).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - slow, -40 C
     - fast, 125 C, 1.14 V
   * - lowest node, share of vdd
     - 99.4 %
     - 98.1 %
     - 99.8 %
     - 99.1 %
     - 99.4 %

clk_q_ps holds 250 ps at slow, by 2 ps. The trim range holds ±90 mV except at
ss, 1.14 V and -40 C. The step holds 4 mV at typ and fast but not at slow
(4.25 mV from 31 to 32) or at ff, 1.14 V and 125 C (4.75 mV from 7 to 8),
with the bank weights of bits 3 to 5 chosen on an earlier state of the cell.

The memory is at most 0.375 mV at typ, slow, fast and ff, 1.14 V and 125 C.
At ss, 1.14 V and -40 C the slicer takes 366 ps at 10 mV, evaluations within a
few mV of the trip point do not finish before ``clk`` falls, and the output
latch keeps the last decision. The 10.4 mV of memory there, and the trip
points that move only from -50.3 mV at code 31 to -64.3 mV at code 63, are
those unfinished decisions and not the reset.

Offset bench
------------

The offset bench (``python3 -m tramline.offset``, a command bench that signoff
runs once for each corner and mismatch sample) measures the offset at the
slicer input with the line in high impedance, TIA-to-replica mismatch
included. Its circuit is rx_frontend itself, so that the row is judged on the
extracted block once it is drawn: pad_esd on the line, the block with its tia,
replica, reference decoupling and both slicers, and a deser4 on each slicer's
``q`` as in rx_bit. The even slicer is measured, and the odd slicer runs at
code 0 on ``clkb``. The 1 GHz clock and the trim codes reach the slicers
through kit inverters, each code inverter driven with its complement.

The block joins the replica to ``inp`` inside, so the input offset is set by
a bench current into the tia's input instead of a source at ``inp``. Each
level becomes a current through the transimpedance that the bench measures on
the sample itself. The slicer inputs (``ref`` less ``tia_out``) are read 50 ps
before every clock edge, two clocks run at no input and a third at 20 mV over
220 ohm, and the change at the inputs over that current gives the ohms (237 to
239 ohm at slow on the schematic). clocks.txt keeps the reading beside every
decision.

Each sample is one transient in ngspice's shared library, paused at each
read and where the code or the input changes. The decision is read as the
sign of ``q - qb`` 600 ps after the clock source rises. The code and the input
then move with 30 ps edges, 20 ps later and after the slicer's clock has
fallen. The clock reaches the slicers through
a kit inv_4 and inv_8, the clock split of rx_bit. Each ``q`` drives the deser4
that it drives in rx_bit, clocked by its slicer's own clock, and ``qb`` drives
nothing, as in rx_bit. The bench finds, in this order:

* the trip point at code 0, at 2 mV resolution (``untrimmed_mv``),
* one decision at zero input at each code around the code that cancels it,
* the code that the RTL of offset_cal accepts from those decisions, through
  tramline/calibration.py (``code``),
* the trip point at that code, at 0.5 mV resolution, starting from the
  decision that the shares already hold for that code.

A trip point is the input offset (``inp`` above the replica) at which the
decisions turn high. Each clock is one step of one search. offset_cal receives
1 for a high decision and 0 for a low one, 0 below the measured codes and 1
above them.

At the accepted code the bench then spends four clocks just outside the last
bracket of the search: below it a low decision after a low and after a high
one, above it a high decision after each. They are taken 0.25 mV outside the
bracket, or 0.75 mV and then 1.75 mV if a decision goes the other way. Both
trip points then lie between the two inputs, so ``residual_mv`` is the larger
magnitude of the two inputs and ``memory_bound_mv`` is their distance, which
bounds the memory of the last decision. A check that fails at 0.25 mV shows a
memory above 0.25 mV.

The bench exits non-zero when ngspice reports an error or a vector is missing,
when a search passes its count limit or the end of its range, when two
decisions contradict a monotonic trip point, when all decisions are high more
than two codes below a code with none high, when the check fails at 1.75 mV,
when more than half the decisions are unresolved at the read, and when
offset_cal reports a fault.

Parsing the deck and the operating point take about 2 CPU s. A clock takes
0.4 to 0.6 CPU s of ngspice at slow. About 60 % of it is the deser4 (0.41 CPU s
a nanosecond with it and 0.16 s without, hand runs of the earlier cell at
slow). The bench now keeps of each deser4 only the transistors gated by ``d`` and ``clk``,
with the wire load of the nets they drive, which is exactly the load that rx_bit hangs on
``q`` and the deser4's own share of the clock (doc/notes/lane.rst, merged fingers). A smaller
time step limit costs more and a larger one saves nothing, because the edges set the step.

.. list-table:: Offset bench, schematic, ``signoff sim build/dev/slicer.toml offset --corner CORNER --samples N -j 2``
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - samples
     - 3
     - 30
     - 3
   * - residual_mv, worst
     - 2.25
     - 3.25
     - 3.75
   * - untrimmed_mv, worst
     - 5
     - 13
     - 7
   * - memory_bound_mv
     - 1
     - 1
     - 1
   * - accepted codes
     - -2 to +1
     - -5 to +2
     - -3 to +1
   * - clocks a sample
     - 15 to 17
     - 11 to 23
     - 13 to 19
   * - ngspice CPU s a sample
     - 10.7 to 14.3
     - 6.3 to 15.0 (9.6 on average)
     - 9.0 to 12.4
   * - offset_cal CPU s a sample (Icarus)
     - 2.0 to 2.7
     - 1.6 to 2.6
     - 1.9 to 2.6

build/dev/slicer.toml is signoff/tram_line.toml with the cells netlisted into
build/dev/slicer/cells, those of the tree at the time of the runs.

The check held 0.25 mV outside the bracket on every sample, so no sample
showed a memory above 0.25 mV and ``memory_bound_mv`` is 1 mV throughout. The
worst residual (3.25 mV, slow
sample 5) is a trip point of +2.75 mV at code -3, which offset_cal accepted
because zero input gave no high decision there and only high ones at code -2.

The bench on rx_frontend was first run on the schematic cells with their wire estimates
(the tia, tia_replica, slicer, pad_esd and deser4 netlists, rx_frontend from
spice/rx_frontend.spice) against the bench of commit 66c542c on the same two slow samples,
both from one configuration of those cells kept in build/.

.. list-table:: Offset bench on the schematic, slow, ``signoff sim CONFIG BENCH --corner slow --samples 2 -j 1``
   :header-rows: 1

   * - figure
     - earlier bench, sample 1
     - rx_frontend, sample 1
     - earlier bench, sample 2
     - rx_frontend, sample 2
   * - untrimmed_mv
     - 11.00
     - 9.00
     - 7.00
     - 3.00
   * - code
     - -4
     - -3
     - -3
     - -2
   * - residual_mv
     - 1.75
     - 1.75
     - 2.75
     - 3.75
   * - memory_bound_mv
     - 1.00
     - 1.00
     - 1.00
     - 2.00
   * - ngspice CPU s
     - 15.3
     - 36.2
     - 16.4
     - 38.9

The figures move by one or two steps of each search, not more. The block adds the odd
slicer, which kicks back into ``ref`` and ``tia_out`` half a period after the even one, and
its deser4, and the offset now reaches the slicer through the tia, whose pull-up gate
follows its input through the coupling capacitor. A clock costs about 2 CPU s against 0.8 s.

On the extracted block at slow (``signoff sim signoff/rx_frontend.toml offset --corner slow
--samples 2 -j 1``) both samples stopped at the check of the accepted code, with
decisions that change from one clock to the next at the same input (sample 2 at code 2: low
and then high at -1.25 mV and again at -2.25 mV) and up to half of them unresolved 600 ps
after the clock edge, where the schematic left none unresolved. The inputs read before each
clock follow the commanded levels within 0.3 mV, so the input path is not the cause. A hand
variant with the odd slicer's clock held low (a copy of the bench, ``clkb`` tied to ground)
passed sample 1 with a residual of 2.25 mV and a memory bound of 4 mV, with 8 of 16 decisions
unresolved, and failed sample 2 in the same way. The extracted slicer is slower, because its
drains, latch nodes and tail carry 5 to 10 times the estimated wiring (layout note), so inputs
within a few millivolts of the trip point are not decided before ``clk`` falls at slow and
the output latch is left with an unfinished decision. At typ and fast the same two samples pass
on the extracted block (``signoff sim signoff/rx_frontend.toml offset --corner CORNER --samples 2
-j 1``), with residuals of 1.25 and 1.75 mV at typ and 1.75 and 2.75 mV at fast, untrimmed
offsets of 3 to 5 and 1 to 3 mV, a memory bound of 1 mV and at most one decision unresolved in
a sample. The offset row is open on the extracted block at slow (signoff/pending).

Design notes
------------

The first cut took the drain reset devices at full size and 0.15 um wide
trim switches on both banks. At typical the decision took about 400 ps for
inputs within a few mV, so the offset search (which reads ``q`` before the
clock falls) converged on the metastable point (-35 mV at code 0). The cause
was the near-threshold input pair charging the drains. The input pair and
tail were widened from 8 um to 24 um.

A weaker drain reset (0.15 um) gained about 40 ps but left the drains at
0.48 V and 0.66 V after reset, which is a memory of the last decision. The
drain reset was set back to 0.5 um. It is now 1 um because the reset also
recharges the selected capacitors.

The first trim placed the capacitors on the drains with the switch at the
bottom plate, and every switch of a side in series with one sign switch. At
typical it gave -20 mV at code 0, -22 mV at code -1 and +22 mV at code +1.
When a drain falls by 1.2 V, the bottom plate of each unselected capacitor is
pulled below vss and its nmos switch conducts, so the bank whose sign switch
is on loads its drain even at code 0. The switches were moved to the top
plates as pmos with in-cell decode, as described above.

The NAND set-reset latch made ``q`` fall only after ``qb`` had risen, which
gave 242 ps at typical. The direct-drive output latch gives 199 ps at typical
and 240 ps at slow.

With the pmos switches and the 1.14 um by 2.28 um unit the trim reached
beyond 160 mV, and at codes above about 40 the loaded drain no longer decided
within the 450 ps before the read, so the trip points saturated. The unit was
halved to 1.14 um square.

With an exactly binary bank the steps at the carries were 3.75 mV (7 to 8),
4.75 mV (15 to 16) and 7.25 mV (31 to 32) at typ, against about 2 mV between
them, and 8.25 mV from 31 to 32 at slow with the precharge devices in. A group
of capacitors weighs more than its count of units, and the excess grows faster
than the group, so each carry lands on a heavier bit than the bits below it.
The cause inside the cell was not found. Bit 4 was cut to 15 units and bit 5
to 29 units of a 1.12 um long plate, and bit 3 got a 1.10 um long plate,
which brought every measured step under 4 mV at typ, slow, fast and both
crossings of the passives (table above). A unit cut to 0.95 um in width moved
the range at ff, 1.14 V and 125 C from 166 to 155 mV but left the step from 7
to 8 at 4.25 mV there, so it was not kept.

The testbench set the trim sign with ``let sign = code > 0``. ngspice takes
``>`` in a ``let`` as a redirection of its output, so sign took the value of
the code, and positive codes of 2 and above drove the sign inverter's input
to -(code - 1) times the supply. At fast the trim stopped working from code 59
up (trip point +0.75 mV at code 63, printed as trim_pos_mv = -0.75), and the
enables of the selected bits sat at 0.3 to 1.0 V instead of 0 V. The test is
now written ``code gt 0``, and every comparison in the testbench uses gt and
lt.

The drain reset of 1 um left the drains at 0.72 to 1.0 V at slow even at code
0, and at code 63 the loaded drain at 0.67 V with its capacitor at 0.49 V
(hand deck of the offset bench's front end with ±250 mV alternating, read
15 ps before the clock source rises). A 6 um drain reset brought the unloaded
drains to 1.13 V but left the loaded drain at 0.98 V and its capacitor at
0.87 V, because each capacitor charges through its 0.3 um switch. A precharge
device on every top plate fixed the capacitors, so the drain reset only has to
charge the drain itself.

The testbench then still gave 1.75 mV of memory at slow, with the latch nodes
31 mV apart 50 ps before the clock rose. The added devices had slowed the
clock edge from the testbench's inv_4, so the reset ended late and the
evaluation started before the latch nodes met. With a 1 um equaliser between
the latch nodes they meet within 0.2 mV, and driven like rx_bit (inv_8) the
memory fell below the 0.125 mV resolution. The precharge devices were then
halved and the drain reset set to 3 um, to keep the clock load down. An
equaliser between the drains was left out, because they already meet within
0.1 mV.

A full reset costs speed, because each evaluation now discharges the drains
from vdd instead of 0.7 to 1.0 V. clk to q at slow rose from 240 ps to 256 ps
with the 24 um tail. Wider pull-downs in the output latch and a 6 um
cross-coupled nmos pair gained about 1 ps each, while a 36 um tail gave 248 ps
and the 48 um tail gave 243 ps.

With the reset complete, 1.1 mV of memory remained at ff, 1.14 V and 125 C.
The q pull-up is gated by ``latch_p``. While both latch nodes fall together at
the start of an evaluation, its channel holds its whole gate charge when
``q`` is already high and about two thirds of it when ``q`` is low, so the
node whose output won last time falls more slowly. Driving the pull-ups
through an inverter from the down nodes removed the memory there but gave
273 ps at slow even with the inverter and the pull-ups widened. A pmos of a
third of the pull-up's width on the same latch node, with source and drain on
``qb``, holds its charge only when ``qb`` is high and cancels the difference to
first order. It brought the memory at that corner from 1.125 to 0.125 mV and
cost 5 ps of clock to q at slow (243 to 248 ps).

These steps were hand decks in build/dev/slicer (the testbench's clock and
memory case alone, quick_*.sp, and the reset deck), run as ``signoff sim
build/dev/slicer.toml DECK --corner slow`` on the schematic.

Low common mode and cold
~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.14 V and -40 C the cell with the 0.15 um input pair took 366 ps from
clock to q at 10 mV, so decisions near the trip point were not finished when
the testbench read them (memory 10.4 mV, trim range ±63.75 mV), and the
model's trim deck found no decision at code -63 at slow. A hand deck of one
evaluation at 10 mV (build/dev/probe.sp, ``signoff sim build/dev/slicer.toml
probe --corner slow --at temp=-40 --at vdd=1.14``) showed the drains at half
the supply 119 ps after ``clk`` and ``q`` at half the supply after 369 ps. The
latch nodes fall only through the input pair, so its current sets the
regeneration as well as the integration.

The input pair's current at 0.57 V on the gate and 0.5 V on the drain (hand
deck build/dev/devices.sp, ``signoff sim build/dev/slicer.toml devices
--corner CORNER --schematic``, one device of 1 um width) rises steeply with
length, because the kit's nmos has its highest threshold at the shortest
lengths.

.. list-table:: sg13_lv_nmos current (uA) for 1 um width
   :header-rows: 1

   * - length (um)
     - ss, 1.14 V, -40 C
     - slow
     - ff, 1.14 V, 125 C
   * - 0.13
     - 2.85
     - 11.5
     - 34.8
   * - 0.15
     - 4.35
     - 14.5
     - 39.5
   * - 0.2
     - 8.43
     - 19.2
     - 44.6
   * - 0.3
     - 13.0
     - 20.6
     - 41.9
   * - 0.5
     - 14.3
     - 17.1
     - 31.8
   * - 1.0
     - 11.2
     - 10.9
     - 18.7

In the probe deck at ss, 1.14 V and -40 C, a 0.13 um pair of 40 um took
334 ps against 292 ps at 0.15 um, and a 24 um pair at 0.3 um took 276 ps. A
6 um cross nmos, a 64 um tail and a wider output stage each gained 2 ps at most.
The three attempts below were each run through the whole testbench as
described under Present cell, or through its trim search alone (hand deck
build/dev/quicktrim.sp, codes -63 to 32 without +63 and without the memory
case, ``signoff sim build/dev/slicer.toml quicktrim --corner slow``).

The first attempt took a 32 um pair at 0.3 um, 2 um cross pmos and each
bit's trim switch as one device of two fingers around a shared drain, which
halves the switch diffusion on the drain. Clock to q fell to 165.7 ps at typ,
231.0 ps at slow and 242.3 ps at ss, 1.14 V and -40 C, but the trim grew with
the pair's current to 156.75 mV at typ, 179.25 mV at slow and 205.75 mV at ff,
1.14 V and 125 C, and the largest step reached 4.25 mV at typ, 4.75 mV at slow
and 5.25 mV at ff, 1.14 V and 125 C. The memory at ss, 1.14 V and -40 C was
2.0 mV. These runs had the earlier wire estimate.

The second attempt widened the pair instead, to weaken the unit against a
larger drain. With switches of one finger a unit and the present wire
estimate, 48 um at 0.3 um gave 143.25 mV and steps up to 3.25 mV at slow, and
64 um gave 122.25 mV and 2.75 mV (trim search alone). The gates of the pair
load the tia, whose tia_input_resistance_extremes row (at most 60 ohm) is
worst at ss, 1.14 V and -40 C. There the tia bench (``signoff sim
build/dev/slicer.toml tia --corner slow``) gave 58.78 ohm with the 24 um by
0.15 um pair, 59.39 ohm with 32 um by 0.3 um, 59.68 ohm with 40 um by 0.25 um
and 60.25 ohm with 48 um by 0.3 um, so a pair wider than 32 um at 0.3 um was
not kept.

The third attempt, which is the present cell, keeps the first attempt's
32 um pair with one switch finger a unit and adds a fixed 8 fF plate to each
drain. In the trim search alone at slow, the plate brought the range from
172.25 to 157.75 mV and the largest step from 4.25 to 3.25 mV, and in the
probe deck it cost 6 ps at slow (240 to 246 ps) and 7 ps at ss, 1.14 V and
-40 C. With this cell the tia bench (``signoff sim signoff/tram_line.toml tia
--corner CORNER``) gives an input resistance of 59.39 ohm at ss, 1.14 V and
-40 C, and a bandwidth of 1.63 GHz at typ, 1.30 GHz at slow (1.33 GHz with the
earlier pair) and 2.03 GHz at fast.

The plates of bits 3 and 5 (1.14 um by 1.10 um and by 1.12 um) were narrower
than the kit's 1.14 um minimum (MIM.a) and smaller than its 1.30 um² minimum
area (MIM.f). Each group is now whole units and one longer plate of the same
total capacitance (16.48 fF for bit 3, 60.82 against 60.78 fF for bit 5).

Two misses remain at the crossed corners. At ff, 1.14 V and 125 C a code
moves the trip point by about 4 mV between codes 1 and 7, and with code 0 off
the line of its neighbours the step from -1 to 0 is 4.75 mV. A smaller unit is
not available, and a heavier drain costs clock to q at slow, which holds by
9 ps.

Code 0 is off the line because the sign bit moves the trip point by itself. In
a hand deck with full searches of codes -3 to +3 (build/dev/smallcodes.sp,
``signoff sim build/dev/slicer.toml smallcodes --corner slow`` and ``--corner
fast --at temp=125 --at vdd=1.14``) the trip points were 8.75, 5.25, 2.25,
-1.25, -2.25, -5.25 and -8.75 mV at slow, and 11.25, 6.75, 3.25, -1.25,
-2.75, -6.75 and -11.25 mV at ff, 1.14 V and 125 C. Every code but 0 lies
symmetric about 0 mV, so the sign bit accounts for 2.5 mV at slow and 3 mV at
ff, 1.14 V and 125 C. The enables of the unselected bits are held by one
NAND pmos on the side that the sign selects and by two on the other side, and
the switches' overlap couples them to the falling drains. With every NAND pmos
at 1.2 um instead of 0.3 um, code 0 moved to -0.75 mV at slow and the other
codes stayed symmetric. Enables driven through an output stage of the same
strength for both signs would remove the difference. This was not tried,
because it changes the bank's weights and needs every corner again.
At ss, 1.14 V and -40 C the 2.25 mV of memory comes from the cell itself,
because the testbench drives the inputs from ideal sources. In the memory case
alone (``signoff sim build/dev/slicer.toml quickmem --corner slow --at
temp=-40 --at vdd=1.14``, inputs at 0.6 V) the trip points after a high and a
low decision were -2.06 and +0.19 mV with the present cell, the same with
1.0 um balance devices, -2.06 and +0.31 mV with a 5 um drain reset, and -1.94
and +0.06 mV with a 3 um latch reset. The cause was not found.

Offset bench failures
---------------------

The first offset bench read each decision 450 ps after the clock source rose
and failed on every decision that was not yet at the rails. At slow a slicer
within a few mV of its trip point is still regenerating then. The read was
moved to 600 ps, after the slicer's clock has fallen and the output latch
holds, and the sign of ``q - qb`` is taken.

The decisions then contradicted any single trip point. At code 0 on slow
sample 2 an input of -13 mV gave a high decision after a low one, while
-10.75 mV was needed after a high one (with the first tia). The drains are not
reset within the half period, so each evaluation starts from an imbalance left
by the last decision. The old bench
started every evaluation from an operating point, fully reset, and could not
see this. The bench now keeps one search for each previous decision and prints
both trip points.

The first decision after a code change differed from the steady ones at the
same code, because the newly selected capacitors had been floating since they
were last selected. Each code now gets one uncounted clock first.

At slow the trim works backwards. A sweep of slow sample 1 (hand run with
the bench's front end, three clocks a code) gave only high decisions at zero
input for codes -63 to -32, alternating ones from -16 to +8 and only low ones
from +16 to +63. The loaded drain started each evaluation at 0.66 V at codes
-63 and +63 and at 0.83 to 0.85 V at codes -16 and +16, while the other drain
reached about 1.0 V of the 1.14 V supply. A loaded drain that starts low reaches the latch
threshold first, which favours its own side instead of slowing it. At typ the
same sweep was monotonic up to code +48, but code +63 alternated with its
drain at 0.74 V. The drain reset (1 um) could not recharge the drain and the
selected capacitors within the 500 ps reset at ss, 1.14 V and 125 C. The reset
was rebuilt (see the design notes), and every slow sample now trims in the
design direction.

With the old bench the worst residual was 2.75 mV at typ (29 samples) and
1.50 mV at fast, with 2.0 to 3.5 mV and 1.00 to 1.25 mV of memory, and slow
gave no value. A sample took 11.5 to 19.5 CPU s of ngspice at typ, because each
trip point was searched after a low and after a high decision and each code
spent a clock that was not counted. With the reset rebuilt, one search and one
clock a code remain.

The first check of the accepted trip point took its four clocks at the ends of
the bracket itself. It failed on every slow sample, because any memory at all
makes a decision alternate at an input that close to the trip point (at code
-1 on slow sample 1, high at +1.0 mV after a low decision and low after a high
one). The check now starts 0.25 mV outside the bracket and widens, and the
residual takes the width of the check.

With the cell before the balance devices, the check failed at 0.25 mV on 15
of the 30 slow samples and on all three at typ, and on fast sample 3 it held
only at 1.75 mV (worst residuals 4.25, 2.25 and 4.75 mV). Four times the
reference decoupling left that unchanged (3 slow samples, hand copy of the
bench), and the cause was the output latch (see the design notes).

On the extracted block one step across an input edge upset the transient. Slow
sample 1, replayed on the clocks that its bench run had taken, moved the input
from +4.75 to +1.75 mV before its 20th evaluation, and the first time point
inside the 30 ps edge put tia_out at 1.98 V, above the supply. The slicer
inputs settled 39 mV higher, the decision went high at +1.75 mV, and the memory
check failed. The bench
as it was before gave the same spike on the same clocks. A pwl source that is
altered while the run is paused sets no breakpoint at its new corners, so
ngspice stepped across the edge blindly. The bench now stops where the code or
the input changes, and the same clocks then read -5.78 mV at the slicer inputs
and a low decision at that clock (doc/notes/lane.rst, extracted benches).

The bench's command is ``python3 -m tramline.offset``, which must find the
project's Python (build/venv/bin first on PATH, as the Makefile sets it).
Without it offset_cal's runner (cocotb_tools) is missing and every sample
fails.

Trim fault after the redraw
---------------------------

In the CI run of commit 75f183c the planted trim fault failed to apply, because its patch
still held the lines of the sheet drawn with labels, so signoff counted the fault as an error.
The patch was written again against the sheet drawn with wires (bits 4 and 5 at one unit). Its
row moved from model_trim_range to the slicer bench's slicer_trim_neg, because the model's trim
deck now simulates the extracted front end, which a patch of the schematic does not reach. On
its own run the faulted slicer gave 72.75 to 85.75 mV at the three corners against 113.75 to
136.75 mV clean.
