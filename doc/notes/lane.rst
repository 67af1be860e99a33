Lane integration
================

The lane is closed in two steps. The behavioural stand-ins in spice/behavioural/cells.spice
carry the same names and ports as the leaf cells, and ``make lane-behavioural`` runs the lane
bench on them at typ. The transistor lane is the same deck with the cells that signoff
netlists from cells/. The failures below were met on the way, in the order they were found.

Clock split on the wrong pins
-----------------------------

The first behavioural run gave 64 errors in 127 bits and the even slicer's clock stayed
between 0.61 and 0.73 V. The kit's inverters take their pins as Y A VDD VSS, and the clock
split in spice/rx_bit.spice had been written input first, so the three inverters drove the
delay line's output against each other. The instances were corrected (output first) and the
same check was made on the dummy load in spice/rx_clock.spice.

Behavioural delay loaded by its own line
----------------------------------------

The behavioural delay stage sent its input into a matched line through 50 ohm, which halved
the swing of the stage before it, so the coarse delay never switched. Each stage now buffers
its input first. This concerned the stand-ins only.

Delay step taken across a wrap
------------------------------

The code search first compared the sampling phase at codes 0 and 128. Sixteen taps moved the
clock by more than one UI, so the difference wrapped and the step came out at 2.3 ps a code
against the real 5 ps. The search now probes code 32, which stays under one UI at every
corner, and then checks the chosen code. The mean of the sampling phases was also taken
plainly, which fails when the phases straddle the edge of the UI. It is now a circular mean
(tramline.timing.circular_mean, with tests).

No operating point for the transistor lane
------------------------------------------

The first transistor run at typ stopped at its operating point after gmin and source
stepping failed, also with the clock path alone and with delay_coarse alone when its input
is held high. The bistable retiming flops, the latches of the deserialisers and the
integrating duty-cycle corrector leave no easy DC solution. Every lane run now starts from
rest (uic) on steady supplies.

Starting from rest, the corrector's bias node fell to 50 mV within a nanosecond and pulled
the squaring inverter's input below its trip point, so the clock stopped after 5 ns. The
kit's cap_cmim has an internal node behind 55 mohm, which started at zero and discharged
the node that the initial condition had set. The lane now presets the corrector's nodes (a,
vb, vt, avgp, avgn) and the internal nodes of its four capacitors to half the supply. The
forwarded clock then reaches the slicers from about 5 ns on.

Start from rest
---------------

The tia's pull-up gate is AC coupled to its input through 5.4 pF and takes its dc level from a
divider of the input, which settles over about 200 ns. Every earlier lane and model data-path
run started from rest, so the lines charged from 0 V through the tia inputs and the kick
reached the pull-up gates, which were still recovering at the end of the run. In a hand run of
the aperture deck at slow (codes 5, 0, 2, 2, schematic, the lane bench's deck
driven from Python with the slow header) that preset the pull-up gates and
the lines but left C1's charge at zero, the data tia's pull-up gate sat between 0.13 and
0.26 V against 0.47 V at its operating point, and clk_square's high time moved from 760 to
426 ps over 25 ns.

Each run that starts from rest now first solves the tia and the replica alone at their
operating point (``frontend_bias``, 0.3 CPU s) and presets from it the tia inputs and outputs,
the replica output, the pull-up gates, and every inner node of the data and clock lines and
their pads. The kit's cap_cmim keeps its charge on an inner node behind 55 mohm, which a preset
of the plate alone leaves at 0 V, so C1 of the tia and the replica, the replica's C2 and the
reference decoupling get presets of their inner nodes too. In the same hand run the data tia's
pull-up gate then moved between 0.42 and 0.52 V with the data, the clock tia's between 0.42 and
0.53 V, ref held 0.569 V, and clk_square's high time stayed within 479 to 521 ps from 5 ns on.
The duty corrector still starts from half the supply and its bias node still drifts by about
30 mV over such a run, so the lane's duty error is that of a corrector on its way to settling.

The retiming flops of delay_coarse
----------------------------------

With the lane running, only sel[4] moved the coarse delay. Bits 0 to 3 reach their flops
through a transmission-gate XOR and then the master's transmission gate, and the master's
always-on keeper (w = 0.3 um, l = 0.5 um) held its old state against the two series gates.
The keepers were made weaker (w = 0.2 um, l = 0.8 um) and every tap now moves the delay,
by 56 to 70 ps a tap at typ in a hand run.

Odd deserialiser loading on the clk_250 edge
--------------------------------------------

The first whole transistor run at typ gave 16 errors in 127 bits with an eye of 434 mV and
0.96 UI, and the slicers' own decisions were all right. Every error was an odd bit, in runs
from about 66 ns on. Each deser4 retimes clk_250 on the falling edge of its own clock, which
for the odd deserialiser (on clkb) is the rising edge of clk, and the clk_250 edges came only
63 ps after that edge, inside the flop's hold window. rx_clock now clocks div4 through a kit
delay gate and buffer, about 190 ps at typ, which puts the clk_250 edges near a quarter period
after the bit clock's rising edge, away from both deserialisers' retiming edges. The next run
at typ compared all 127 bits without error.

Deserialiser outputs frozen at slow
-----------------------------------

In the first whole sign-off run the lane at slow (ss, 1.14 V, 125 C, transmit die at 1.26 V)
gave 63 errors in 127 bits, while the slicers' own decisions matched the bits sent. The load
strobe of deser4 was launched from the falling clock edge and reached the output masters too
late to write them. The cause and the fix (a whole-period strobe from one word_retime flop a
bit, and clk_250 placed by the spine drivers instead of a delay gate) are in the deserialiser
note. The lane at slow then compared all 127 bits without error.

Codes from the block benches
----------------------------

The first lane found its codes with five extra lane runs at each corner, which cost as much CPU
as the compared run, and the lane's sampling point was searched on its own PRBS run, which
returns the eye centre wherever the eye is open. The lane now runs once a corner on the codes
that the logic trains on the model of the same corner (the model's block benches run first in
the same command), and its sampling point is the final run's clock edges plus the decision
offsets of the model's aperture run, which has a known-answer test.

Presets that ngspice dropped
----------------------------

ngspice ignores an .ic or .nodeset on a node that the netlist does not have and keeps the first
of two .subckt definitions of one name, with only a warning ("IC on non-existent node",
"Nodeset on non-existent node", "redefinition of .subckt"). run_deck failed only on lines that
start with error or fatal, so a lane on a netlist whose inner names differ would have lost its
presets and still reported its figures. run_deck now fails on those three warnings
(tests/test_run_deck.py, decks in tests/cases).

Aperture window
---------------

The aperture run's decision offset of a slicer whose decisions never changed inside its window
was the centre of the gap left by the first and last transitions, not the slicer's decision
instant (the even slicer at typ, 93.0 ps against 44.5 ps for the odd one). The run now has 50
bits instead of 38, so the transitions slide more than a UI across each slicer's edges, and
``sampling_instants`` fails when a slicer's decisions do not change. The cause and the runs are
in the clock note (start of the lane and aperture runs). The 12 bits add about 6 ns to the run,
266 CPU s at typ against 179 s for the 38 bits and the earlier start.

Compute
-------

First attempt
~~~~~~~~~~~~~

The whole ``signoff run signoff/tram_line.toml`` took 166 CPU minutes against the 120 that the
project budgets for all of its sign-off. Each bench was then run once at slow, one after the
other, with ``signoff sim -j 1 signoff/tram_line.toml BENCH --corner slow`` (``--samples 2``
for the offset bench), on the schematic with estimated wire loads. The CPU seconds below are
user and system time of the whole command from ``/usr/bin/time``, so they include Python, the
kit's library load and signoff itself. A run is one corner, one sample or one combination of
``at``. The driver fault reruns tx_driver and the trim fault reruns trim at every corner, each
after ``make cells``, and the logic fault runs one cocotb case.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU s a run
     - CPU s in all
   * - lane
     - 3
     - 1217
     - 3652
   * - offset
     - 90 (30 samples at typ, slow and fast)
     - 18.7
     - 1680
   * - model
     - 3
     - 457
     - 1371
   * - slicer
     - 3
     - 308
     - 923
   * - delay
     - 3
     - 297
     - 892
   * - trim
     - 6 (3 corners, 3 for the trim fault)
     - 106
     - 634
   * - deser
     - 3
     - 148
     - 445
   * - logic
     - 1
     - 214
     - 214
   * - tia
     - 15 (3 corners, each with 4 supply and temperature extremes)
     - 4.7
     - 71
   * - tx_driver
     - 6 (3 corners, 3 for the driver fault)
     - 9.1
     - 55
   * - logic fault
     - 1 (``python3 -m tests.logic --cases trim_clipped_one_edge``)
     - 16.7
     - 17
   * - channel
     - 1 (typ only)
     - 2.3
     - 2
   * - ``make cells``
     - 2 (faults)
     - 1.2
     - 2

The sum is 9958 CPU s (166.0 minutes), the same as the whole run, so slow stands well for the
three corners. The lane and the model together take half of it. At slow the lane bench spent
389 s of ngspice CPU in the model's block benches (trim curve 101 s, aperture run 161 s,
clock delays 81 s, data path 34 s, the rest 12 s), about 18 s training the logic, and 802 s in
the compared run. The model bench repeats the same block benches.

The changes below keep every row's corners, samples and bit count. Each was checked at slow
against the run before it, and CPU seconds on this machine move by up to a fifth with the
other jobs on it (the same aperture deck took 161 s and 197 s).

The lane's reference creeps from 526 to 561 mV over the 100 ns run at slow, because the bias
networks of the tia and the replica start from rest, and the supply currents creep with it.
Re-reading the slow waveform with the compared bits starting anywhere from bit 16 to bit 40
moved the eye by less than 0.2 mV and 0.001 UI and gave no error, but the energy rose from
2.518 to 2.539 pJ/b. The lane now settles for 24 bits, and the energy is taken over the last
PRBS7 period sent (bits 48 to 174), where the creep is smallest. The deserialiser latency was
7 to 15 bits, so the drain of 24 bits stays and the run ends 1 ns after it, not 6 ns.

Raising the lane's largest step from 10 to 20 ps cut the compared run from 802 to 549 s, but it
moved the slicer clock edges by 17.6 ps and clk_250 by 16.4 ps against 0.6 ps at the tia output,
so the step was kept. The clock path is long enough that its delay depends on the step. The
model's clock-delay deck at 10 ps instead of 5 ps gave the same fine and spine tables within
0.07 ps but moved the last coarse tap by 5.3 ps, so it was kept at 5 ps as well.

In the offset bench the trip points move by half a millivolt between a 10 and a 20 ps largest
step (one decision of each sample changed). At 40 ps both samples at slow gave the decisions of
the 20 ps run at every clock, for 9.2 s of ngspice CPU a sample against 13.7 s, so the bench now
runs at 40 ps.

ngspice solves with its sparse default unless a deck asks for KLU. With ``.option klu`` the
lane, the aperture run, the data path, the trim curve, the clock delays, the offset bench and
the deser bench gave the same figures at slow as with the sparse solver, for 8 to 17 % less CPU,
and they now use it. KLU breaks .noise, so the small-signal deck and the tia bench keep the
default. The delay bench gave the same figures but took 347 s against 297 s, and the slicer
bench moved two trip points by 0.5 mV (codes 8 and 31), which took its trim step from 3.75 to
4.25 mV against the row's 4 mV. Both keep the sparse solver. The slicer's trim step at slow is
thus closer to its limit than the bench's numerical noise.

After these changes the lane bench at slow took 1276 CPU s (``signoff sim -j 1
signoff/tram_line.toml lane --corner slow``), with the same codes and figures as the run before
the KLU change: 0 errors in 127 bits, 321.58 mV, 0.9564 UI and 2.546 pJ/b. The machine was
slower then than during the profile, because the same clock-delay deck took 92 s against
81 s, and the same KLU lane run took 805 s against 618 s an hour earlier. The table below
therefore gives each bench at the pace of the profile, from the runs that compared the same
deck before and after each change.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU s a run
     - CPU s in all
   * - lane
     - 3
     - 992
     - 2976
   * - offset
     - 90
     - 13.1
     - 1179
   * - model
     - 3
     - 416
     - 1248
   * - slicer
     - 3
     - 308
     - 923
   * - delay
     - 3
     - 297
     - 892
   * - trim
     - 6
     - 88.5
     - 531
   * - deser
     - 3
     - 133
     - 399
   * - logic
     - 1
     - 214
     - 214
   * - tia
     - 15
     - 4.7
     - 71
   * - tx_driver
     - 6
     - 9.1
     - 55
   * - logic fault
     - 1
     - 16.7
     - 17
   * - channel
     - 1
     - 2.3
     - 2
   * - ``make cells``
     - 2
     - 1.2
     - 2

The estimate is 8509 CPU s (142 minutes), still above the 120 budgeted. The model's block
benches run six times (in the model and the lane bench at each corner, about 350 s each) and
the trim deck twelve times, and the rules that benches share no results and that every row
keeps its corners and samples leave those counts as they are.

KLU in the offset bench
~~~~~~~~~~~~~~~~~~~~~~~

The first whole sign-off after the slicer's new input pair and trim bank (CI on a fresh clone of
commit 71ea4d1) lost 15 of the 90 offset samples: ngspice stopped at the operating point with
"singular matrix: check node n.xtrim6.xn0.nsg13_lv_nmos#NOI", the noise node of a trim switch,
which the bench counts as a failed run. KLU had been checked on the earlier slicer only. The
offset bench is back on the sparse default, and ``signoff sim signoff/tram_line.toml offset
--corner typ --samples 8`` then ran every sample, sample 8 included (residual 1.25 to 3.25 mV).
The bench keeps the 40 ps step.

Second attempt
~~~~~~~~~~~~~~

CI on a fresh clone of commit 6be9516 took 186 CPU minutes for its set-up, ``make test`` and
both configurations. Each bench was run again once at slow with ``signoff sim -j 1
signoff/tram_line.toml BENCH --corner slow`` (``--samples 2`` for the offset bench), the crossed
configuration's benches with ``signoff sim -j 1 signoff/crossed.toml tia --corner slow_bcs`` and
the same for tx_driver, each of which runs the four combinations of ``at``, and the tests once
with ``python3 -m pytest -q tests``. All are on the schematic with estimated wire loads, and the
CPU seconds are user and system time from ``/usr/bin/time`` as before. Other simulations shared
the eight cores all afternoon, and the same deck took more CPU than in the first profile and
moved from hour to hour (the aperture run 175 to 206 s against 161 s, the trim curve 99 to
159 s), so every cut below is judged against a run of the same deck made close to it.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU s a run
     - CPU s in all
   * - lane
     - 3
     - 1284
     - 3851
   * - offset
     - 90 (30 samples at typ, slow and fast)
     - 24.4
     - 2196
   * - delay
     - 3
     - 527
     - 1581
   * - model
     - 3
     - 526
     - 1578
   * - slicer
     - 3
     - 406
     - 1218
   * - trim
     - 6 (3 corners, 3 for the trim fault)
     - 146
     - 878
   * - deser
     - 3
     - 271
     - 814
   * - logic
     - 1
     - 334
     - 334
   * - crossed tx_driver
     - 20 (5 corners, each with 4 supply and temperature extremes)
     - 11.8
     - 236
   * - crossed tia
     - 20 (5 corners, each with 4 supply and temperature extremes)
     - 7.0
     - 140
   * - tia
     - 15
     - 5.3
     - 80
   * - tx_driver
     - 6 (3 corners, 3 for the driver fault)
     - 13.4
     - 80
   * - logic fault, channel, ``make cells``
     - 4 (figures of the first profile)
     - 
     - 21

The sum is 13007 CPU s (217 minutes) for both configurations, and the tests took another
39 s. At this pace the sign-off alone is about 1.8 times the budget. The lane bench spent 490 s
of ngspice CPU in the model's block benches (aperture run 201 s, trim curve 118 s, clock delays
96 s, data path 60 s, the rest 16 s), 33 s training the logic and 753 s in the compared run.
An offset sample took 1.7 s to load the kit, 2.6 s for the operating point and its first clock,
0.8 to 1.1 s for each further clock (19 clocks at slow) and about 6 s for offset_cal in Icarus.
The delay, deser and offset benches took nearly twice their first profile, more than the pace
explains. The offset bench is back on the sparse solver since then, and the cause in the other
two was not looked into.

The cuts below give the same figures as the run before them, or figures that move less than
the numerical error of their own deck.

Operating points
""""""""""""""""

Every operating point of the slicer bench (one for each of its 121 transients) ran the 100 plain
Newton steps that ngspice tries first, failed, and then converged by dynamic gmin stepping, which
starts from zero and does not use what the failed steps left. The bench now sets ``.option
noopiter``. In a hand run of the bench's own deck at slow the operating point of one trip-point
evaluation fell from 179 to 78 iterations, against 184 for its transient. ``signoff sim -j 1
signoff/tram_line.toml slicer --corner slow`` then gave clk_q_ps 241.122, offset_mv -1.5,
trim_pos_mv 156.75, trim_neg_mv 157.75, trim_step_mv 3.75 and memory_mv 0, the same as before,
for 381 CPU s against 406 s. Run side by side with the bench of the commit before, at the same
time, it took 396 CPU s against 474 s, 17 % less, with the same figures.

The offset bench's operating point also ended in gmin stepping, and it now passes ``noopiter``
to ngspice. Sample 1 at slow (the sample's own header from ``--samples 2``, run by hand through
``tramline.offset``) made the same decision at all 19 clocks, and its first clock took 1.9 CPU s
against 2.6 s. ``signoff sim -j 1 signoff/tram_line.toml offset --corner slow --samples 2`` then
made the same decisions at every clock of both samples (residual 1.75 and 2.75 mV) for 36.6 CPU
s against 48.8 s, most of which came from the machine's pace, because offset_cal alone took
9.6 s against 11.7 s.

The trim curve and the clock-delay decks gave the same figures with ``noopiter`` but no saving
that the machine's spread would show (145.5 s against 142.9 s for the trim curve), so they were
left as they were.

Clock-delay deck
""""""""""""""""

One edge takes 2.9 ns to reach delay_coarse's last tap at slow, but the sixteen fine codes and the
spine are read from the first edge, within a clock period. The deck ran all of it for 3.8 ns. It
is now two runs. The line with its load, the lumped node's inverters and the spine driver runs
for 3.8 ns, and the thirty-two delay_fine copies with their clock splits and the spine, without
the line, for 1.8 ns. In the model bench at slow the two took 70.7 CPU s against 96.1 s for the
single deck (76.7 s in the lane bench, where the machine was slower). The fine table moved by
0.04 ps at most and the spine table by 0.04 ps. The taps moved by -0.27 to -0.28 ps from tap 1
on, because the reference edge at u0 is read 0.28 ps later. The same taps-only deck at a 2.5 ps
step gives taps 0.05 to 1.4 ps below the 5 ps run (-1.7 ps at tap 31 against the single deck),
so the change lies inside the deck's own numerical error. The link parameters at slow then
differed only in delay_ps (0.33 ps at most), fine_ps (0.04 ps) and skew_ps (0.04 ps). The margin
stayed 0.8288 UI and the training time 82.20 us, but the logic trained bit 15 to fine code 7
where it had chosen 6, so the eye centre of that bit lies within a third of a picosecond of the
boundary between two fine codes.

Lane settle
"""""""""""

A run of the lane deck is causal, and its step and first step do not depend on the stop time,
so a shorter run is the start of a longer one. The waveform of the slow lane run before the cut
was read again through ``tramline.lane``'s report with the settle and drain changed. The
deserialiser latency at slow is 19 bits, so the drain of 24 bits stays.

.. list-table::
   :header-rows: 1

   * - settle, drain (bits)
     - errors
     - eye (mV, UI)
     - energy (pJ/b)
     - phase error (ps)
   * - 24, 24 (before)
     - 0 in 127
     - 347.93, 0.9606
     - 2.912
     - 18.2
   * - 16, 24
     - 0 in 127
     - 347.96, 0.9606
     - 2.912
     - 18.0
   * - 12, 24
     - 0 in 127
     - 347.97, 0.9584
     - 2.913
     - 18.6
   * - 8, 24
     - 4 in 127
     - 347.98, 0.9584
     - 2.912
     - 18.5

The lane now settles for 16 bits, and the compared run ends at 86.5 ns instead of 90.5 ns. A
shorter tail (0.5 ns) left every figure but the phase error (17.9 ps) and was not taken.

Result
""""""

After these cuts ``signoff sim -j 1 signoff/tram_line.toml lane --corner slow`` took 1258 CPU s
against 1284 s, and ``signoff sim -j 1 signoff/tram_line.toml model --corner slow`` 571 CPU s
against 526 s, but the machine had slowed down in between (the same trim curve took 157 s
against 115 s). The lane bench was therefore run again from the commit before the cuts and
from the present one at the same time, on the same machine.

.. list-table::
   :header-rows: 1

   * - lane bench at slow
     - before
     - after
   * - CPU s of the command
     - 1200
     - 1130
   * - ngspice CPU s in the block benches
     - 416.0
     - 382.6
   * - of which the clock-delay decks
     - 77.3
     - 50.9
   * - ngspice CPU s in the compared run
     - 749.3
     - 711.1
   * - trained codes of bit 15 (coarse, fine)
     - 5, 6
     - 5, 7
   * - errors
     - 0 in 127
     - 0 in 127
   * - eye (mV, UI)
     - 347.93, 0.9606
     - 347.79, 0.9608
   * - energy (pJ/b)
     - 2.912
     - 2.907
   * - phase error (ps)
     - 18.2
     - 6.6

The model's figures were the same in both (margin 0.8288 UI, training 82.20 us, statistical eye
337.84 mV and 0.9653 UI, AMI eye 318.93 mV and 0.9619 UI). On the new fine code the lane's eye
moved by 0.14 mV and its energy by 0.005 pJ/b, against 0.03 mV and nothing from the shorter
settle alone.

Third attempt
~~~~~~~~~~~~~

The cuts that would reach the budget change what a bench measures, and each was tried at slow
before it was refused.

The offset bench's deserialiser (200 PSP devices against the slicer's 90) was replaced by a kit
inverter on q, as the model's trim deck loads its slicers. Sample 1 then took 5.4 s of ngspice
CPU against 22.2 s, but the decision at code -4 and +1.0 mV turned high and the residual went
from 1.75 to 1.25 mV. The deserialiser's load moves the trip point by a few tenths of a
millivolt, so the bench keeps it. The slicer bench, whose trim step at slow is 3.75 mV against
4 mV, was not tried with such a load.

The offset bench at an 80 ps largest step made other decisions from clock 16 of sample 1 on
(residual 2.25 mV and one clock more) and took as long, because the clock edges, not the
largest step, set its steps.

The aperture run cannot end sooner. Its slow waveform read again up to 21.5 ns instead of 22 ns
moves the odd slicer's decision offset from 73.5 to 152.5 ps, because the last edges bound the
band of offsets that agree with every decision.

The trim curve split into three decks of seven codes took 145.9 CPU s against 142.9 s, because
the deck's cost follows its devices, and the trip point at code 0 moved from -7.88 to -9.82 mV
(code -63 from 137.01 to 134.46 mV). The decks differ in the load of their shared inverters,
the clock_fan inverter above all (seven clock splits instead of twenty-one), so the model's trim
curve depends on the number of front ends in its deck by about 2 mV.

Nothing else could be cut without breaking a rule. The delay walk reads each tap from the first
edge that comes 2.4 ns after its select moves, past the edge that meets the switching tree, and
that edge can come up to one clock period later, so 3.42 ns a tap is its floor. Its 12 ps step
was set against the 10 ps run. The deser bench needs six words a case after reset for
deser_words_compared (24 words). The trim deck's twenty-one codes are what the composed curve
rests on. Moving offset_cal's clock into
Icarus and packing the decisions with numpy gave the same codes for 8.2 CPU s against 8.2 to
8.6 s, which is inside the machine's spread, so calibration.py was left as it was.

Estimate
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - CPU s a run
     - CPU s in all
   * - lane
     - 3
     - 1210
     - 3629
   * - offset
     - 90
     - 23.7
     - 2133
   * - delay
     - 3
     - 527
     - 1581
   * - model
     - 3
     - 500
     - 1500
   * - slicer
     - 3
     - 339
     - 1016
   * - trim
     - 6
     - 146
     - 878
   * - deser
     - 3
     - 271
     - 814
   * - logic
     - 1
     - 334
     - 334
   * - crossed tx_driver
     - 20
     - 11.8
     - 236
   * - crossed tia
     - 20
     - 7.0
     - 140
   * - tia
     - 15
     - 5.3
     - 80
   * - tx_driver
     - 6
     - 13.4
     - 80
   * - logic fault, channel, ``make cells``
     - 4
     - 
     - 21

The table keeps the profile's pace. The lane and slicer rows take off the profile the share that
the side-by-side runs saved (5.8 % and 17 %), the model row the 26 s of the clock-delay decks,
and the offset row 0.7 s a sample.

The estimate is 12440 CPU s (207 minutes) at this afternoon's pace, 565 s less than the profile,
and about 178 minutes for CI at the pace of its own run. Three items that the rules fix take the
whole budget between them. The lane bench's compared run is 159 bits of transistor lane (16 to
settle, 127 compared, 24 to drain a latency of 19) at about 8 CPU s a nanosecond at slow, 680 to
750 s a corner. The model's block benches run six times (the model and the lane bench at each
corner), 380 to 530 s each after the cuts. The offset bench runs 90 samples of 19 clocks and one
offset_cal run each, about 24 s a sample. Together they take about 7000 s before the slicer,
delay, trim and deser benches (about 4300 s) and the crossed configuration.
The sign-off cannot be brought to 120 CPU minutes on this machine while benches share no results,
every row keeps its corners and samples, and the offset and slicer benches keep the
deserialiser as their load.

CI on a fresh clone of commit 6fef363 (``HOME=$(mktemp -d) CI=true bash .ci/run``) then took
225 CPU minutes in all, 2153 s on 8 cores with three low-priority ``make duty-mismatch`` runs
sharing the machine. By then delay_coarse carried a copy of the tap buffer on every second line
node (594 devices against 466, taps 28 % longer), which the lane, the model's clock-delay and
aperture runs and the delay bench all simulate. The lane's compared run took 792, 767 and 839
CPU s at typ, slow and fast, and the model bench's ngspice runs 532, 493 and 563 s.

Extracted benches
~~~~~~~~~~~~~~~~~

``signoff sim -j 1 signoff/rx_frontend.toml offset --corner slow --samples 2`` took 144.7 CPU s
under ``/usr/bin/time`` on the extracted block, 60.8 and 64.2 s of ngspice for 21 and 24 clocks,
6.4 and 6.5 s for offset_cal, and about 3.4 s a sample for Python and signoff. The 21 clocks of
sample 1 were then replayed through ``tramline.offset.FrontEnd`` with ngspice's ``rusage all``
at the end, and gave the same decisions. The schematic column is sample 1 of the same command
with ``--schematic``, which took 21 clocks of its own.

.. list-table:: One offset sample at slow, ngspice
   :header-rows: 1

   * - figure
     - extracted
     - schematic
   * - equations
     - 3380
     - 2237
   * - time points, of which rejected
     - 1143, 25
     - 1277, 83
   * - Newton iterations in the transient
     - 4548
     - 5085
   * - device load (s)
     - 42.8
     - 32.4
   * - matrix factor and solve (s)
     - 5.4
     - 2.2
   * - ngspice in the replay (CPU s)
     - 60.3
     - 40.9

Device evaluation takes 85 % of the transient, 9.4 ms a Newton iteration against 6.4 ms on the
schematic. That follows the PSP instances: the extracted block has 414 (each finger its own
instance, 24 of them dummies) against 184 on the schematic, beside 400 in the two deser4 and the
kit inverters. Newton takes about four iterations a point on both. A clock has 47 points, 25 of
them set by the 40 ps step limit. The rest follow the breakpoints at the four corners of the clock
source and at the two stops a clock, after each of which ngspice restarts at a tenth of its last
step. Parsing and subcircuit expansion take about 6 s a sample and the operating point with the
first half clock about 4 s. Sample 1 spent 3 clocks settling and its 21 evaluations as 5 on the
trip point at code 0, 4 on the shares, 2 on the residual and 10 on the memory check, which failed
at 0.25 and 0.75 mV before it held at 1.75 mV. The replay process spent about 1 s outside ngspice.
With ``--schematic`` the same command took 95.0 CPU s for both samples (38.3 and 43.5 s of ngspice
for 17 and 21 clocks), so on the present slicer the extraction costs about 1.5 times the schematic.
The 18.7 s of the first profile was the earlier slicer.

Two experiments were run on copies in build/ and are not part of any bench. The 236 cap_cmim
units of the extracted netlist were merged into 40 instances with m, with the slow header
without mismatch because every unit draws its own. The replay then had 3184 equations, the same
1143 points and 4519 iterations as the unmerged netlist under the same header, 40.9 s of device
load against 42.2 s and 55.5 CPU s against 58.2 s, with the same decisions and slicer inputs
within 0.1 uV. The units cost at most a few percent. With ``.option klu`` the replay took
51.1 CPU s against 60.3 s (factor 2.1 s, solve 0.55 s), with the same decisions and a
transimpedance of 238.9 against 243.8 ohm. The operating point under KLU (with noopiter) of fast
sample 22 reported a singular matrix at ``xdeser_odd.s3`` during gmin stepping, and 37 other
samples (fast 1 to 30, typ 1 to 8) did not, so the bench keeps the sparse solver.

Four changes were made to ``tramline.offset``:

* The slicer inputs are interpolated 50 ps before each clock edge from the stored points, and
  the run no longer stops there. On the replay this gave 1077 points and 4321 iterations against
  1143 and 4548 and the same 21 decisions. The readings came out 0.4 mV lower, because the old
  stop took the first point after its breakpoint, 4 ps late, and the inputs still move by about
  10 mV over the last 200 ps before the edge at slow. The transimpedance went from 243.8 to
  245.8 ohm. Read at 150 ps before the edge it would be 272 ohm, and from 50 ps before to 30 ps
  after it stays within 242 to 244 ohm.
* The run stops where the code or the input changes, after a step across an input edge upset a
  slow sample (slicer note, offset bench failures). It adds more points than the first change
  saved: the replay of the clocks that showed the spike had 51 points a clock with this stop,
  against 48 for sample 1 before the changes.
* The code search starts from 3 mV a code instead of 1.5. In the runs before the change the
  trip point at code 0 over the code that cancels it was 2.8 to 3.6 mV a code at typ and slow,
  2.2 to 2.3 at fast and 3.1 on the schematic at slow, so the old guess overshot and typ sample
  2 spent seven clocks on the shares instead of two.
* The residual search opens with the share at the accepted code, which is that code's decision
  at zero input, instead of spending a clock on it again.

The same nine samples were run before and after with ``signoff sim -j 1
signoff/rx_frontend.toml offset --corner typ,slow,fast --samples 3``. The table gives the
untrimmed offset, the accepted code, the residual and the clocks of each.

.. list-table:: Offset samples on the extracted block, before and after the changes
   :header-rows: 1

   * - sample
     - before
     - after
   * - typ 1
     - 5.00 mV, -2, 1.75 mV, 17 clocks
     - 5.00 mV, -2, 1.75 mV, 14 clocks
   * - typ 2
     - 9.00 mV, -3, 1.75 mV, 19 clocks
     - 9.00 mV, -3, 1.75 mV, 14 clocks
   * - typ 3
     - 1.00 mV, -1, 2.75 mV, 18 clocks
     - 1.00 mV, -1, 2.75 mV, 17 clocks
   * - slow 1
     - 5.00 mV, -2, 2.25 mV, 21 clocks
     - stopped at code -3, memory above 1.75 mV
   * - slow 2
     - 7.00 mV, -3, 3.75 mV, 24 clocks
     - 7.00 mV, -3, 3.25 mV, 18 clocks
   * - slow 3
     - 1.00 mV, -1, 4.75 mV, 19 clocks
     - stopped at code -1, memory above 1.75 mV
   * - fast 1
     - 7.00 mV, -3, 2.75 mV, 19 clocks
     - 7.00 mV, -3, 2.75 mV, 16 clocks
   * - fast 2
     - 11.00 mV, -5, 4.25 mV, 21 clocks
     - 11.00 mV, -4, 1.25 mV, 13 clocks
   * - fast 3
     - 5.00 mV, -2, 1.75 mV, 17 clocks
     - 5.00 mV, -2, 2.75 mV, 17 clocks

The command took 656.0 CPU s before and 517.3 s after, and ngspice 589.1 s against 461.3 s, 22 %
less. A finishing sample took 19.4 clocks before and 15.6 after. The untrimmed offsets are
unchanged. Every typ figure is unchanged. Elsewhere the residual moved by 0.5 to 1 mV where the
memory check passed at another width, or by a whole code where the decision at zero input next to
the edge was unresolved or within the memory and offset_cal took the other code (fast 2, and slow
1, whose share at code -2 was unresolved). At slow every sample needed the 1.75 mV check before the
changes (memory bound 4 mV), so a sample near that limit can pass or stop on any change of its
history or of the time steps. Slow 3 gave 4.75 mV in 19 clocks with every change but the stop at
the input change, and stops with it.

Then 30 samples a corner were run with ``signoff sim -j 1 signoff/rx_frontend.toml offset
--corner CORNER --samples 30`` (``-j 2`` at typ) and compared with CI on a fresh clone of
75f183c, whose circuit and seeds are the same.

.. list-table:: Offset bench, 30 samples a corner, extracted block
   :header-rows: 1

   * - figure
     - typ, CI
     - typ, after
     - slow, CI
     - slow, after
     - fast, CI
     - fast, after
   * - samples that give a residual
     - 30
     - 30
     - 24
     - 19
     - 30
     - 30
   * - worst residual (mV)
     - 4.25
     - 4.25
     - 5.75
     - 5.75
     - 5.25
     - 3.75
   * - worst offset before trim (mV)
     - 11
     - 11
     - 11
     - 11
     - 15
     - 15
   * - mean clocks of a finishing sample
     - 
     - 14.2
     - 
     - 17.1
     - 
     - 14.9
   * - CPU s of the command a sample
     - 
     - 56.7
     - 
     - 58.5
     - 
     - 61.1

CI took 74.3 CPU s a sample over its 90. At typ the worst figures are those of CI, and at fast
every sample gives a residual and the worst fell from 5.25 to 3.75 mV. At slow 11 samples stop at
the memory check against 6 in CI (1, 3, 8, 13, 14, 16, 19, 23, 24, 26 and 27 against 10, 16, 17,
18, 27 and 29), and only 16 and 27 stop in both. Each of these stops is decided by a few decisions
within the slicer's memory of its trip point, which both the order of the search and the time steps
change. Both kinds of change moved slow samples (slow 1 with the search, slow 3 with the stop at
the input change). The changes are kept, because the stop corrects the bench whatever the search
does and typ and fast keep or improve their figures. The slow rows were already unmet for the
slicer's regeneration at slow, and they stay in signoff/pending with the figures of this table.

At about 60 CPU s a sample the two offset rows (90 samples each) still take about 180 CPU minutes
between them, more than the 120 budgeted for the whole sign-off. A sample costs about 2.5 CPU s of
ngspice a clock, mostly device evaluations of a circuit that the rules keep (the extracted block
and the deser4 load), over 14 to 17 clocks and 3 settling clocks, plus its set-up and offset_cal.

The lane's compared run at slow was profiled the same way, on the extracted netlist of
``signoff sim signoff/tram_line.toml lane --corner slow`` and the codes that the logic trained
there before (``python3 -m tramline.lane --codes 3,7,0,0`` with ``rusage all`` after the run,
under signoff's environment for slow). It gave 0 errors in 127 bits, 331.66 mV, 0.9562 UI and
3.047 pJ/b, and took 785.7 s of ngspice.

.. list-table:: The lane's compared run at slow, extracted front end
   :header-rows: 1

   * - figure
     - value
   * - equations
     - 7030
   * - time points over 86.5 ns, of which rejected
     - 11282, 149
   * - Newton iterations
     - 42067
   * - device load (s)
     - 695.2
   * - KLU factor and solve (s)
     - 40.6
   * - subcircuit and parameter expansion (s)
     - 6.4

The run has 130 points a nanosecond, of which the 10 ps step limit sets 100, and device load is
89 % of it, so its cost follows the devices of the lane at the step that the first attempt kept
for the clock edges. It was left as it was.

The lane on the extracted front end
-----------------------------------

rx_frontend is listed in signoff/tram_line.toml with its layout (build/layout/rx_frontend.gds),
its LVS schematic and capacitance extraction, and it stands in the cell lists of the offset,
trim, model and lane benches, so each of them simulates the flat extracted netlist. The
estimated wire loads of the tia, the replica and the slicers stay with their own block benches,
and the clock path's tia keeps its schematic and its wire loads. The model and lane benches also
list tia_replica, because the bias presets take their values from an operating point of the tia
and the replica alone.

Every deck that used the block's children now instantiates rx_frontend. A deck leaves out
spice/rx_frontend.spice when the cell netlist already defines the block (tramline.spice,
``level_files``), and every preset takes its node names from the netlist that is simulated,
with the cell netlist's includes followed (tramline.netlist). On the extracted block the tia's
pull-up gate is ``xfrontend.xtia_pg`` and the inner nodes of its coupling capacitor, the
replica's two capacitors and the reference decoupling are those of the extracted devices that
sit on the preset nodes (``x619.1``, ``x540.1``, ``x128.1`` and ``x98.1``). A name that is not in
the netlist fails the run.

Note that ``signoff sim --schematic`` on these benches takes rx_frontend's LVS schematic, which
holds its own tia and tia_replica, beside the listed tia and tia_replica, so the decks fail on
the second definition. The schematic checks below were run from a configuration that lists the
leaf cells instead.

On the schematic cells the lane deck and the model's data-path deck are the same as before,
line for line, with the same 266 and 131 presets at the same values, so their figures are
unchanged. The offset and trim decks changed circuit, because the block joins the replica to
the slicer inside and carries the odd slicer. The offset bench's figures moved by one or two
search steps (slicer note). The trim bench at slow on the schematic gave a range of 151.55 mV
and a largest step of 5.888 mV with no code unresolved, against 158.63 mV and 5.098 mV before,
with its ngspice time up from 112.9 to 255.5 CPU s (``signoff sim CONFIG trim --corner slow -j 1``
on a configuration of the schematic cells kept in build/, both versions on the same cells).

The first extracted lanes were run at slow and at typ, the slow one on the front-end code as
first committed here and the typ one after the merge with the settled clock start's own netlist
reader. Both versions write the same deck on the extracted netlist, with the same preset nodes
and preset values within 0.052 mV of each other.

.. list-table:: Lane on the extracted front end, ``signoff sim signoff/tram_line.toml lane --corner CORNER -j 1``
   :header-rows: 1

   * - figure
     - slow, extracted
     - typ, extracted
     - slow, schematic, CI run of 6fef363
   * - errors in 127 compared bits, trained codes
     - 0
     - 0
     - 0
   * - eye height at the TIA output (mV)
     - 331.86
     - 461.15
     - 346
   * - eye width (UI)
     - 0.9558
     - 0.9698
     - 0.962
   * - energy (pJ/b)
     - 3.057
     - 3.869
     - 2.96
   * - statistical eye height and width over the transistor eye
     - 0.9883, 1.0103
     - 0.9745, 1.0084
     - 0.978, 1.004
   * - AMI eye height and width over the transistor eye
     - 0.9240, 1.0058
     - 0.9614, 1.0014
     - 0.923, 1.000
   * - sampling point against the eye centre (ps)
     - 0.1
     - 1.7
     - 20.4
   * - vb's change over the lane run (mV)
     - -0.241
     - -0.101
     - 
   * - training time on the link model (us)
     - 82.39
     - 81.46
     - 82.4

The logic trained coarse 3, fine 7 and both trims at code 0 at slow, and coarse 24, fine 7 and
both trims at code 0 at typ. The eye height is 4 % below the schematic's at slow and 1 % above
the same CI run's 457 mV at typ, so the extracted wiring on the tia's input (76 fF against 9 fF)
and output (77 fF against 5 fF) costs little of the eye. The lane's rows hold at slow and at typ on the extracted block, the energy row (judged at typ)
with 3.869 pJ/b. Fast was not run. The sampling point of the schematic column
was taken before the clock corrector started settled, so the two are not comparable.

The model's trim deck in the same run gives a trim curve that is not monotonic on the extracted
block (layout note), and the offset bench stops on the extracted block at slow (slicer note,
signoff/pending). Neither moved the lane, whose trims the logic left at code 0.

No operating point for the trim deck at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of commit 75f183c the model's trim deck (21 extracted front ends in one
transient, each with its own clock driver and split) found no operating point at fast: dynamic
and true gmin stepping and source stepping failed, the transient operating point reported a
singular matrix at an inner node of ``xfrontend1.x552`` (an rppd segment of the replica's
divider), and the run stopped with a time step too small after 1720 CPU s. The lane, model and
trim benches run this deck first at that corner, so all three stopped there.

Hand runs of the deck with one front end show the cause. Its operating point needs dynamic gmin
stepping at fast and at typ, even with every front-end node set from the bias run, because the
bench's clock chain (kit inverters into clock_split, whose weak cross-coupled pair starts
undecided) defeats the first Newton iterations. With nodesets on that chain as well it converges
directly. Gmin stepping leaves the q and qb keepers of the slicers at their metastable point
(0.60 V at fast). With 21 front ends at fast, nodesets on every front-end node and on the chain
still gave a singular matrix at a node of the tia's rppd divider (``xfrontend17.net_n19_4_16``)
and a failed gmin stepping. The extracted netlist was not found at fault.

The deck now starts from rest (uic). trim_bias solves the front ends alone at their own codes
and first levels with the slicers in reset, which converges without stepping, and every node of
each front end, with the inner node of every cap_cmim, is preset from it under the name of the
netlist that is simulated. q starts cleared. ``signoff sim signoff/tram_line.toml trim --corner
fast`` then gave a trim range of 113.8 mV (positive 115.9, negative 113.8) with no unresolved
code, in 102 CPU s of bias run and 620 CPU s of trim deck. ``signoff sim signoff/tram_line.toml
model --corner fast`` then finished in 24 minutes (1398 CPU s of ngspice) with a training time of
81.9 us and a timing margin of 0.911 UI, on the model of the extracted front end. ``signoff sim
signoff/tram_line.toml lane --corner fast`` took 39.7 minutes and gave no error in 127 bits, an
eye of 548 mV and 0.976 UI, 5.40 pJ/b, and ratios of the statistical and AMI eyes to the
transistor eye of 0.993 and 1.011, and 0.972 and 0.993 (height and width), on the extracted lane.

The start from rest leaves the inner nodes of the kit's compiled models (the PSP gate and source
nodes, the rppd terminals) at 0 V, because no .ic reaches them, and their charge moves the tia's
pull-up gate by about 5 mV at fast, which recovers over tens of ns. At typ the bench run by hand
on the same extracted netlist before and after the change gave a trim range of 107.6 and
107.5 mV, with every positive code within 0.5 mV. Codes -3 to -31 moved by 1.6 to 2.3 mV, and
code -1 by 6.6 mV because its first decision went the other way, so the largest step rose from
7.3 to 10.8 mV. A deck of codes -3 and -1 with every outer node preset from the old operating
point still moved code -3 by 1.4 mV, so the inner nodes, not the presets, cause the difference.
This is not corrected yet. The trim deck's ngspice time at typ fell from 976 to 564 CPU s,
because the operating point with gmin stepping is gone.

Compute with the drawn block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of commit 75f183c the model bench ran past its 30-minute time-out at every
corner on the extracted front end, so the model bench's own rows gave no value there, while the
lane bench, which runs the same block benches and the logic first, finished within its 60
minutes at typ and slow with a few minutes to spare. The lane's time-out is now 120 minutes and
the trim bench has 60. The model's was kept at 30 in that run, and went to 45 once the trim
deck's start from rest had shortened the model bench (below).

.. list-table:: CPU time on the extracted front end, slow unless named
   :header-rows: 1

   * - run
     - CPU s
     - source
   * - one offset sample, whole command
     - 53.6
     - ``signoff sim signoff/rx_frontend.toml offset --corner slow --samples 2 -j 1``, 107.2 s for
       two samples that stopped after 14 and 15 clocks
   * - one offset sample, ngspice
     - 44.3, 44.9
     - the same run, about 3 s a clock against 0.8 s for the earlier bench on the schematic
   * - one offset sample at typ and at fast, ngspice
     - 51.3 to 55.4
     - ``signoff sim signoff/rx_frontend.toml offset --corner CORNER --samples 2 -j 1``, 13 to 15
       clocks a sample, offset_cal 4.7 to 5.3 s more
   * - trim bench, whole command
     - 828
     - ``signoff sim signoff/tram_line.toml trim --corner slow -j 1``, against 113 s of ngspice for
       the earlier trim deck on the schematic
   * - lane bench, whole command
     - 2361
     - ``signoff sim signoff/tram_line.toml lane --corner slow -j 1`` under ``/usr/bin/time``
   * - lane bench, model's block benches (ngspice)
     - 1331
     - the same run (trim deck 734 s, aperture run 279 s, data path 111 s)
   * - lane bench, compared run (ngspice)
     - 864
     - the same run, against 767 s on the schematic in the CI run of 6fef363
   * - lane bench, clock settling runs of the aperture and compared runs (ngspice)
     - 239
     - the same run, the aperture's 119 s of them within the model's block benches
   * - lane bench at typ, whole command
     - 2679
     - ``signoff sim signoff/tram_line.toml lane --corner typ -j 1`` (model's block benches 1663 s,
       compared run 895 s)

The offset sample on the extracted block costs about 3.5 times the earlier schematic one, and
a sample that runs its full 19 clocks would take about 60 s with offset_cal. The two offset
rows (offset_residual in the lane configuration and frontend_offset_residual on the block
alone) run 90 samples each, about 10800 CPU s between them at that pace, which alone is more
than the 120 CPU minutes of the sign-off. The model's block benches (six runs, the model and
lane benches at three corners) grow from about 500 s to about 1330 s each, mostly the trim deck
with its 21 extracted blocks.

The CI run of commit f62ed12, with the offset bench's shorter searches and the trim deck's start
from rest, took 5376 s on 8 cores and 586 CPU minutes, with the model bench now allowed 45
minutes so that it finishes at every corner. The ngspice CPU that the benches printed in that run
is below, summed over their runs. Python, offset_cal, cocotb and signoff come on top.

.. list-table:: ngspice CPU by bench, CI run of f62ed12, extracted front end
   :header-rows: 1

   * - bench
     - runs
     - ngspice CPU s
   * - lane (model's block benches, settling and compared runs)
     - 3
     - 8525
   * - offset, signoff/tram_line.toml
     - 90
     - 5245
   * - offset, signoff/rx_frontend.toml
     - 90
     - 5110
   * - model
     - 3
     - 4784
   * - trim
     - 3
     - 2210

These five benches alone take about 430 CPU minutes, so the sign-off stays far over its budget
and compute stays in signoff/pending.

Merged fingers and the deserialiser's inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CI on a fresh clone of commit 4e3b29e did not finish within CI's 120 minutes. In the CI run of
f62ed12, which ran the same benches, the offset, trim, model and lane benches on the extracted
front end took about 430 of its 586 CPU minutes (table above). In the run of 4e3b29e the logic
bench, which takes about 330 CPU s alone (``signoff sim -j 1 signoff/tram_line.toml logic``),
also passed its 10-minute time-out while it shared the cores with them, so its time-out is now
30 minutes.

Magic extracts every finger of a transistor as an instance of its own, so the extracted block
held 414 transistor instances where the schematic has 184, and 24 of them are dummies with all
four terminals on one net. The offset bench also hung a whole deser4 (200 transistors) on each
slicer for its input load.

``make pex`` now writes the netlist that the benches simulate. It takes Magic's extraction of the
drawn block (``signoff extract signoff/rx_frontend.toml rx_frontend -D pex=``) and merges, in
tramline/reduce.py, the fingers that share model, gate, bulk, w, l and their pair of diffusion
nets into one instance of m fingers. The merged instance carries the mean diffusion area and
perimeter of its fingers in its own drain and source order, so m times it gives the drawn
totals, and the shorted dummies are left out. Both configurations name it with ``extracted``,
and signoff's pex check passes it. The kit draws the threshold mismatch of an instance with a
sigma divided by the square root of m, so a merged instance has the mismatch of its fingers
together, but it draws the width and length errors once for all m fingers. That is the
schematic's own multi-finger instance, and it gives no less mismatch than the fingers one by
one. The offset bench keeps of each deser4 only the transistors gated by ``d`` and ``clk``,
with the wire load of the nets that they drive (tramline.netlist.input_gates).

.. list-table:: CPU time before and after, slow unless named
   :header-rows: 1

   * - run
     - before (CPU s)
     - after (CPU s)
   * - trim bench, whole command, ``signoff sim -j 1 signoff/tram_line.toml trim --corner slow``
     - 828
     - 347 (ngspice 343), trim range 112.2 mV, no unresolved code
   * - offset sample, ngspice, ``signoff sim -j 2 signoff/rx_frontend.toml offset --corner CORNER --samples 2``
     - 44.3 to 44.9 a sample
     - 17.4 and 17.9 at slow, 18.2 and 19.0 at fast (16 to 18 clocks, about 1.1 s a clock)
   * - lane bench, whole command, ``signoff sim -j 1 signoff/tram_line.toml lane --corner slow``
     - 2361
     - 1961 (trim deck 326, aperture 302, compared run 875); every lane figure equal to four digits
   * - model bench at typ, slow and fast (``make views``)
     - about 1600 a corner
     - 1019, 972 and 1023 (cpu_s printed by the bench)
   * - ``signoff run signoff/rx_frontend.toml -j 6`` on commit 36d5d07, 90 offset samples
     - 5110 of ngspice in CI on f62ed12
     - 2559 for the whole run (1669 of ngspice)

The lane's compared and aperture runs hardly changed, because the extracted block is a small
part of the whole lane. The front end's figures at typ and the corners without mismatch are
unchanged, while the mismatch samples draw other numbers, so the offset rows are taken again.

One slow offset sample of that run (slow_sample_12) printed a shell error with an unreadable
command name ahead of its own output. Its result is the same stop at the check of the accepted
code as the other slow samples, and the cause of the stray line was not found.

CI on a fresh clone of commit df805a2, with both changes, took 3901 s on 8 cores and 401 CPU
minutes, against 5376 s and 586 CPU minutes on f62ed12, and exited 0. The ngspice CPU that the
benches printed in it is below.

.. list-table:: ngspice CPU by bench, CI run of df805a2, merged extraction
   :header-rows: 1

   * - bench
     - runs
     - ngspice CPU s
   * - lane, model's block benches (cpu_s printed by the bench)
     - 3
     - 3219
   * - lane, compared runs
     - 3
     - 2827
   * - model
     - 3
     - 3205
   * - trim
     - 3
     - 1357
   * - offset, signoff/tram_line.toml
     - 90
     - 1633, and 569 of offset_cal
   * - offset, signoff/rx_frontend.toml
     - 90
     - 1786

The two configurations gave the same 90 offset figures. The sign-off still needs about three
times its 120 CPU minutes, and what remains is the count of runs that the locked rows ask for,
so compute stays in signoff/pending.
