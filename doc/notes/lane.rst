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

The lane bench (``python3 -m lane``) runs at one corner in one process. It first runs the
model's block benches and builds the link model of the corner, then trains the logic on that
model, and then runs the whole transistor lane on the trained codes. The model bench
(``python3 -m model``) runs the same block benches with the IBIS pin benches and the channel's
S-parameters in front of them. The lane leaves those four out, because none of its figures
reads them.

.. list-table:: Parts of the lane bench, in the order they run
   :header-rows: 1

   * - part
     - run
     - step, solver
     - the lane takes from it
   * - data path
     - driver, line with both neighbours switching and the extracted front end with its slicers
       in reset: 64 PRBS7 bits, three isolated pulses and an idle tail, 66 ns from the front
       end's bias
     - 10 ps, gear, KLU
     - pulses, zero and idle levels, eye centre, pad pulses of the AMI fit
   * - small signal
     - ac transfer from the pad to the slicer input and the noise there
     - sparse default, because KLU breaks .noise
     - start of the tia fit
   * - trim curve
     - operating point of the 21 front ends in reset, then one transient of 10 ns in which each
       front end bisects its even slicer's trip point over nine clocks (codes 0, +-1, +-2, +-4,
       +-8, +-16 and +-32, and the check codes +-3, +-31, +-47 and +-63)
     - 100 ps, gear, KLU
     - trim curve of the link model, trim_range_mv, trim_unresolved_codes
   * - clock delays
     - delay_coarse's 32 taps (4.8 ns), then the sixteen delay_fine codes and the spine to
       sixteen delay_fine inputs (1.8 ns)
     - 5 ps, KLU
     - delay, fine and skew tables
   * - clock settling
     - the clock front from its source to clk_buffer, runs of 300 ns until vb moves less than
       1 mV over the last 100 ns, then runs of two clock periods until every slow node starts
       within 0.1 mV of its settled state
     - 20 ps, KLU
     - presets of the clock front for the aperture and compared runs
   * - aperture run
     - the whole lane at codes 0, 50 alternating bits whose transitions slide 14 ps a bit
     - 10 ps, KLU
     - decision offsets of both slicers, clock latency, duty
   * - model
     - AMI receiver built with g++, statistical and AMI eyes, bathtub of the sixteen bits
     - 
     - stat and AMI eyes, margin_ui
   * - training
     - the logic in cocotb on the link model of the corner (``python3 -m tests.logic``)
     - 
     - training_us, the codes of bit 15
   * - compared run
     - the whole lane at the trained codes: 16 bits to settle, 127 compared, 24 to drain, 1 ns
       after the drain
     - 10 ps, KLU
     - errors, bits, eye, energy, vb's drift, the slicer clock edges for the sampling point

The clock front's settled state depends on the corner alone, because no code reaches the
clock front. The bench therefore settles it once, and the aperture and compared runs both
start from the same presets. When each run settled its own, the two settlings wrote the same
node tables byte for byte.

Profile
~~~~~~~

The profile below is the CPU of each part as the bench prints it (``# cpu`` comment lines), at
slow, from ``signoff sim -j 1 --out build/... signoff/tram_line.toml lane --corner slow`` under
``/usr/bin/time -v``. A part's CPU is that of its finished child processes (ngspice, and Icarus
under cocotb for the training) and of the bench's own Python, which was under 0.5 s in every
part. The before column is commit 995db07, whose runs are those of 112a575 with the comment
lines added, run from a copy of that commit in build/, and the after column is commit c2b290c,
run from the work tree at the same time. The slicer, delay and deser benches of other work trees ran beside them, three
to seven ngspice processes on the eight cores.

.. list-table:: CPU of the lane bench at slow, both runs at the same time
   :header-rows: 1

   * - part
     - before (CPU s)
     - after (CPU s)
   * - pin I-V, driver V-t, pin capacitance, channel
     - 5.9
     - not run
   * - data path
     - 22.6
     - 23.8
   * - small signal
     - 1.9
     - 1.9
   * - trim curve, operating point and transient
     - 21.2 and 163.4
     - 15.5 and 159.4
   * - clock delays, taps and fine codes with the spine
     - 12.2 and 19.4
     - 12.8 and 18.5
   * - clock settling for the aperture run, two runs of 300 ns and seven of two periods
     - 58.3
     - 57.5
   * - aperture run, transient
     - 128.0
     - 132.0
   * - AMI build, eyes and margin
     - 0.6
     - 0.7
   * - training
     - 13.7
     - 14.2
   * - clock settling for the compared run
     - 57.7
     - not run
   * - compared run, transient
     - 401.5
     - 378.3
   * - sum of the parts
     - 907.3
     - 815.1
   * - whole command, user and system
     - 912.2
     - 819.8

Both runs gave the same lane figures to the last printed digit: no error in 127 bits, an eye of
331.66 mV and 0.9562 UI, 3.047 pJ/b, a phase error of 1.3 ps, statistical and AMI ratios of
0.9903, 1.0101, 0.9247 and 1.0055, a training time of 88.01 us, a margin of 0.8647 UI, a trim
range of 112.174 mV and no unresolved code. The cut leaves out the second clock settling and the
pin benches, 63.6 s of the before run. The rest of the difference is the machine's pace, which
moves the same deck by up to 21 % from run to run (the compared run's transient took 332.1 s in
an earlier run of 995db07 and 378.1 to 401.3 s in these). The same commits run one after the
other took 822.8 and 830.7 CPU s. At typ and fast the bench of c2b290c took 811.1 and 826.8 CPU
s and gave no error, with every figure within 1 % of the CI run of 112a575.

Shares of the sign-off
~~~~~~~~~~~~~~~~~~~~~~

The whole of CI must stay within 200 CPU minutes with the logic's flow, so that a 2-core
machine finishes inside CI's 120 minutes, and its budget without the flow is 155. The table
gives each bench's share of the CI run on a fresh clone of commit 70437e2 (8 cores, empty HOME,
exit 0 after 1259 s), as ``python3 -m tramline.shares`` prints it at the end of each
configuration: the wall minutes of its runs, each of which is one single-threaded job with a core
of its own, and of each fault from its patch to the end of its rerun. CI's own count of CPU time
was 100.0 minutes (user 5945 s and system 58 s), of which the runs below make 97.9 and set-up,
``make test``, the cells, the layout and its extraction the rest. CI on a fresh clone of a7ef659
took 240 CPU minutes on a quiet machine.

.. list-table:: Shares of the CI run of 70437e2, in minutes
   :header-rows: 1

   * - bench or fault
     - runs
     - minutes
     - budget
     - a7ef659
   * - lane (three corners)
     - 3
     - 46.4
     - 60
     - 70
   * - model bench
     - 0 (no row reads it)
     - 0
     - 
     - 33
   * - offset (30 samples at each corner)
     - 90
     - 16.3
     - 22
     - 21, and 23 again in signoff/rx_frontend.toml
   * - delay, slicer, slicer_trim, deser, tia, tx_driver, channel
     - 31
     - 20.5
     - 40 with the block faults and crossed corners
     - 42 for delay, slicer and deser
   * - faults slicer_trim_multiplier and tx_driver_resistor_swapped
     - 2
     - 0.7
     - 
     - 11 and about 1
   * - crossed corners, tia and tx_driver
     - 40
     - 3.1
     - 
     - part of 7 with tia and tx_driver
   * - frontend (signoff/rx_frontend.toml) and the fault replica_to_tia
     - 4
     - 0.5
     - 
     - 
   * - trim (typ) and the fault rx_frontend_trim_units
     - 2
     - 6.8
     - 15
     - 17 and 12
   * - logic and the fault eye_centre_one_edge
     - 2
     - 3.6
     - 7
     - 6
   * - set-up, tests, cells, layout and extraction
     - 
     - 2.1
     - 5
     - 

The lane's share fell from 70 to 46.4 minutes, far more than the 8 % that its cut saved at slow.
The same deck's CPU seconds moved by up to 21 % with the machine's load in the profile above,
and CI on 70437e2 kept fewer runs going at once (4.8 cores busy on average, against 6.1 in CI
on a7ef659), which is the likely cause; it was not measured apart. The offset and lane benches
take 63 of the 100 minutes.

Failures met
~~~~~~~~~~~~

KLU
"""

With ``.option klu`` the offset bench lost 15 of the 90 samples in CI on a fresh clone of
71ea4d1 to a singular matrix at the noise node of a trim switch
(``n.xtrim6.xn0.nsg13_lv_nmos#NOI``) in the operating point, so the offset bench keeps the
sparse default. Under KLU the slicer bench moved two trip points by 0.5 mV, which took its trim
step at slow from 3.75 to 4.25 mV against the row's 4 mV, and the delay bench took more CPU, so
both keep the sparse default as well. The lane, aperture, data-path, trim and clock-delay decks
gave the same figures under KLU as without it, for 8 to 17 % less CPU.

Larger time steps
"""""""""""""""""

The lane at a 20 ps largest step moved the slicer clock edges by 17.6 ps and clk_250 by 16.4 ps,
the clock-delay deck at 10 ps moved the last coarse tap by 5.3 ps, and the offset bench at 80 ps
made other decisions from clock 16 of its first sample on. The lane and aperture runs keep
10 ps, the clock-delay decks 5 ps and the offset bench 40 ps.

Shorter lane settle
"""""""""""""""""""

Read again from the slow waveform with a shorter settle, the lane gave no error with 12 and 16
bits and 4 errors in 127 bits with 8, so it settles 16. The deserialiser latency at slow is 19
bits, so the drain stays at 24. The bias networks still creep after the start from rest, so the
energy is taken over the last PRBS7 period sent, where the creep is smallest.

Earlier end of the aperture run
"""""""""""""""""""""""""""""""

Reading the aperture run's slow waveform up to 21.5 ns instead of 22 ns moved the odd slicer's
decision offset from 73.5 to 152.5 ps, because its last edges bound the band of offsets that
agree with every decision. The run therefore keeps its end, and its 50 bits for the reason given
under Aperture window.

Trim deck in parts
""""""""""""""""""

The trim curve split into three decks of seven codes took as much CPU and moved the trip point
at code 0 by 1.9 mV, because the clock_fan inverter then drives seven clock splits instead of
twenty-one. The deck keeps its twenty-one front ends.

Offset bench load
"""""""""""""""""

With a kit inverter on q in place of the deserialiser the decision of the first slow sample at
code -4 and +1.0 mV turned high and the residual moved from 1.75 to 1.25 mV. The offset bench
keeps of each deser4 the transistors gated by d and clk (merged fingers and the deserialiser's
inputs, below).

Operating points
""""""""""""""""

Every operating point of the slicer bench failed its 100 plain Newton steps and then converged
by dynamic gmin stepping, which does not start from what those steps left. The slicer and offset
benches set ``noopiter``, which gave the same figures for less CPU. The trim and clock-delay
decks gave no saving that the machine's spread would show and were left as they were.

Extracted benches
"""""""""""""""""

On the extracted block the offset bench reads the slicer inputs 50 ps before each clock edge
from the stored points, starts its code search at 3 mV a code and opens the residual search with
the share at the accepted code. A pwl source altered while the run is paused sets no breakpoint
at its new corners, and a step across such an edge upset a slow sample (slicer note), so the
bench also stops where the code or the input changes. Over nine samples at typ, slow and fast
the command fell from 656.0 to 517.3 CPU s with the untrimmed offsets and every typ figure
unchanged. Two slow samples then stopped at the memory check of the accepted code, where a few
decisions within the slicer's memory of its trip point decide.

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

The first extracted lanes, at slow and typ, gave no error in 127 bits, and the eye height moved
by 4 % against the schematic at slow (331.9 against 346 mV), so the extracted wiring on the tia's
input and output (76 and 77 fF) costs little of the eye. The lane's figures on the extracted front
end at every corner are those of the README.

No operating point for the trim deck at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of commit 75f183c the model's trim deck (21 extracted front ends in one transient)
found no operating point at fast: gmin and source stepping failed with a singular matrix at an
rppd node of the replica's divider, and the lane, model and trim benches stopped there. The
bench's clock chain, whose clock_split pair starts undecided, defeats the first Newton steps,
and gmin stepping leaves the slicer keepers metastable. The deck now starts from rest (uic):
trim_bias solves the front ends alone with the slicers in reset, and every node of each front end,
with the inner node of every cap_cmim, is preset from it. The trim, model and lane benches then
finished at fast (trim range 113.8 mV, no unresolved code, ``signoff sim signoff/tram_line.toml
trim --corner fast``).

The start from rest leaves the inner nodes of the kit's compiled models at 0 V, which moves the
tia's pull-up gate by about 5 mV at fast for tens of ns. At typ the trim range moved from 107.6
to 107.5 mV, but codes -3 to -31 moved by 1.6 to 2.3 mV and code -1 by 6.6 mV, so the largest
step of the model's curve rose from 7.3 to 10.8 mV. That is not corrected.

Model bench past its time-out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same CI run the model bench passed its 30-minute time-out at every corner on the
extracted front end, mostly in the trim deck. Its time-out went to 45 minutes, the lane's to 120
and the trim bench's to 60, and the start from rest above shortened the trim deck. The model
bench has since left the sign-off.

Merged fingers and the deserialiser's inputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic extracts every finger of a transistor as an instance of its own, so the extracted block
held 414 transistor instances where the schematic has 184, 24 of them dummies with all four
terminals on one net, and CI on a fresh clone of commit 4e3b29e did not finish within its 120
minutes. ``make pex`` now merges, in tramline/reduce.py, the fingers that share model, gate,
bulk, w, l and their pair of diffusion nets into one instance of m fingers, with the mean
diffusion area and perimeter of its fingers in its own drain and source order, and leaves the
shorted dummies out. The kit draws the threshold mismatch of an instance with a sigma divided by
the square root of m and the width and length errors once for all m fingers, as for the
schematic's own multi-finger devices, so no less mismatch than the fingers one by one. The offset
bench also keeps of each deser4 only the transistors gated by ``d`` and ``clk``, with the wire
load of the nets that they drive (tramline.netlist.input_gates).

At slow the trim bench fell from 828 to 347 CPU s and an offset sample's ngspice time from about
44 to 18 s, and every lane figure stayed equal to four digits (1961 against 2361 CPU s). The
mismatch samples draw other numbers on the merged instances, so the offset rows were taken again.

Codes held over supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A one-off run of the whole transistor lane at tt with the extracted front end, on the codes
trained at typ, gave errors once the receive supply was at 1.14 V and the die at 125 C. The
clock path from clk_buffer to clock_split carries far more delay than the data path through the
TIA, and that delay moves with supply and temperature, so held codes move the sampling instant
out of the eye. Every bench trains at its own corner and never showed it. The design has no
tracking, so nothing in the circuit changed. The datasheet's Training section requires a restart
of training after either has moved.

Neighbours ahead of the victim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lane and the model's data-path run launch each neighbour from a source behind 200 ohm at the
data source's instants, while the victim's edge first passes its driver. At the pads the
neighbours lead by that delay, and their crosstalk lands mid-eye instead of on the victim's
edges. Runs of the data path outside the benches, with neighbours behind their own tx_driver in
step with the victim, gave a narrower eye than the bench's sources. The benches were left as
they are. The datasheet's Lane section and the README state that the eye widths, the
statistical eye and the timing margin hold for this neighbour timing only.
