Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification, the plan and the locked limits. Each finding below was shown with a worked
case, and the plan was changed before design began. A second reading of the plan later
added the cases S1 to S4. No limit was eased for any of them.

The state column gives the test or run that covers the finding and where it stands now.
"Met" means the named row or bench passes in the run given in the README. "Pending" means
the row stands in signoff/pending with the stage that brings it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - test and state
   * - R1
     - At 65 ohm/mm with 0.5 nH/mm the channel loses 2.92 dB at 1 GHz from 50 ohm into the
       far pad, below the 3 dB that the specification states.
     - high
     - 70 ohm/mm, 3.17 dB in the plan
     - channel bench, row channel_loss: met (3.33 dB at typ with the cells' own pads and
       neighbour terminations)
   * - R2
     - A walked span of one UI splits the passing window at fast: codes pass at both ends,
       the window centre lands on the crossing and a 20 ps skew cannot be served.
     - high
     - span of at least one UI plus the widest eye (900 ps at fast), 32 coarse taps, deskew
       records every complete window and chooses the closest set (S2)
     - delay bench, row delay_range; cocotb case near the span's end; lane_prbs at fast.
       Met on the schematic: the walked span is 1963, 2747 and 1448 ps at typ, slow and fast.
       The cocotb case window_near_span_end samples within 4 ps of the eye centre at fast.
   * - R3
     - div4 follows delay_coarse, so a coarse step with skewed select bits makes a runt of
       up to 584 ps at slow, which div4 counts twice, corrupting clk_125.
     - high
     - select converted to Gray code and retimed inside delay_coarse from the line itself,
       so a one-tap step changes one select bit while the old and new taps agree
     - delay bench, row delay_glitch. Met on the schematic: no short clk_250 cycle while the coarse code walks all 32 taps at any corner.
   * - R4
     - The clock latency that the model assumes leaves out clk_buffer, the real clock load and
       the slicer's decision instant, about 190 ps at slow, more than a 0.55 UI eye allows.
     - high
     - the latency runs from the clock pad to the slicer's decision instant, measured with
       the real clock load
     - aperture runs of the lane bench (decision instant of both slicers, found from a data
       pattern whose transitions slide across the UI), and lane.phase_error_ps, the trained
       sampling point against the eye centre. The lane times both slicers at every corner, and its sampling point lies 14, 11 and 22 ps from the eye centre at typ, slow and fast. Its use in the model is pending with the model.
   * - R5
     - The TIA inverts, so with the TIA on inp every decision and every PRBS check is
       complemented; codes through kit inverters arrive complemented.
     - high
     - replica on inp, TIA on inn; benches drive each code inverter with its complement
     - lane_prbs_typ. Met: 0 errors in 127 bits at typ.
   * - R6
     - With the transmitter at 1.26 V and the receiver at 1.14 V ss the mean line current
       moves the eye centre 33 mV from the replica level, which high-impedance calibration
       cannot see.
     - high
     - eye centring with PRBS7 running after deskew; trim of +-90 mV at every corner; corners
       give vdd_tx the opposite extreme
     - lane_prbs at slow and fast with vdd_tx opposite. Partly: the lane runs with vdd_tx at the opposite extreme and has 0 errors at fast. At slow it fails in the deserialiser (63 errors), not at the slicers. Eye centring is pending with the logic.
   * - R7
     - Calibration on live data runs the search to +40 to +62 mV and training reports success.
     - medium
     - tx_mode acknowledged over the sideband; a trim is accepted only when the slicer is
       stuck high two steps above it and stuck low two steps below
     - cocotb cases transmitter_stuck and transmitter_ignores_mode: a transmitter stuck in PRBS7
       ends in fault cause 2, one that acknowledges and keeps sending in cause 4. Met.
   * - R8
     - With no forwarded clock the word clock stops, so neither trained nor fault is ever set.
     - medium
     - clock watchdog on the receive die's reference clock
     - cocotb case no_forwarded_clock (from the start and stopped at 20 us): fault cause 1 from ref_clk;
       Icarus reset test with no unknown output. Met.
   * - R9
     - deser4's parallel load races its shift register as the fine code moves.
     - medium
     - output flops load on the bit's own clock, with load_en retimed from clk_250 inside
       deser4
     - deser bench with the deserialiser clock 150 ps late (errors_late), lane runs at fine
       codes 0 and 15. Deser bench at typ: 0 errors with the bit clock 150 ps late. The lane showed a second race on the odd deserialiser (doc/notes/lane.rst), fixed in rx_clock. Lane runs at fine codes 0 and 15 are pending.
   * - R10
     - A 167-bit lane run cannot compare 127 bits after 9 to 10 UI of latency.
     - medium
     - 40 bits of settling, 127 compared and 24 of drain
     - row lane_bits. Met: 127 bits compared at every corner.
   * - R11
     - An 80 ps edge at the pad is out of reach at 200 ohm with the line attached.
     - medium
     - the edge is stated into the 150 fF pad alone, under 60 ps
     - tx_driver bench: 49.9 ps at typ, 57.9 ps at slow, 44.6 ps at fast (schematic)
   * - R12
     - The TIA cannot hold 60 ohm at slow within 1.5 mA.
     - medium
     - bias up to 2.5 mA at typ, input resistance at most 60 ohm at every corner
     - tia bench: 35.7, 49.2 and 26.2 ohm at typ, slow and fast with 2.25 mA at typ
       (schematic)
   * - R13
     - With no trim on the clock path, 4 mV sigma between the clock TIA and the buffer
       threshold gives 23 ps of duty error at slow.
     - medium
     - duty-cycle corrector in clk_buffer
     - closed loop 0.3 ps against 20.3 ps open, with a 20 mV crossing shift at typ (hand
       run). Pending: the 30-sample mismatch run at each corner.

Second reading
--------------

These cases were found by reading the plan and the specification. Each one held for the
plan. All four concern the training logic. Each rule is part of the RTL (doc/logic.rst) and each
case is a case of the cocotb bench on the link model.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - test and state
   * - S1
     - At typ the eye is open to about +-150 mV, beyond the +-90 mV trim. A slicer with 40 mV
       of offset, trimmed by offset_cal, is driven by eye_centre to both ends of the trim
       range without an error at either end. The midpoint is code 0, and the whole 40 mV
       returns against the 12 mV limit. One clipped end biases the result too.
     - high
     - eye_centre moves a trim only when it found errors at both edges, and otherwise keeps
       offset_cal's code. The offset row is taken at the code that the whole training
       sequence leaves.
     - cocotb case trim_clipped_one_edge: eye_centre keeps offset_cal's code. Met. The planted
       fault eye_centre_one_edge removes the rule and the logic bench catches it.
   * - S2
     - With 5 ps a code, 400 ps windows and 10 ps of skew, bit A passes at code 0 and its
       first complete window is centred at code 139, while bit B is centred at code 41.
       One coarse code cannot serve both (A needs fine code 99), so training faults or
       misplaces A although the skew is two codes. It depends on the clock phase at code 0,
       so three corners can pass and other parts fail.
     - high
     - record every complete window of each bit and choose one window a bit with the
       centres closest together; add the largest bit-to-bit skew to the minimum span
     - cocotb case windows_one_ui_apart: both bits sampled within 8 ps of their eye centres. Met.
   * - S3
     - The receive div4 and the transmit word clock leave reset independently, so the
       16-bit boundary can sit at any of 16 places. PRBS7 with a self-seeding checker passes
       at every slip, so trained rises with rotated words.
     - high
     - an alignment state with a time-out: a tx_mode value sends a word with a unique
       boundary and each gearbox slips until it matches
     - cocotb case user_words_after_alignment: user words compared without error from transmit starting
       phases of 0, 5 and 11 bits. Met.
   * - S4
     - With a 1.43 mV trim step and 1 mV rms of noise, the best code can sit 2.1 mV from the
       threshold at one of the two acceptance points, where 1.6 % of 512 decisions go the
       wrong way, so "stuck" fails on a healthy slicer and training reports a calibration
       fault.
     - medium
     - accept a trim when at least 90 % of decisions are high two steps above and at most
       10 % two steps below; include the stated noise in the cocotb link model
     - cocotb case offset_cal_noise (see L5). Met. The acceptance is now k codes spanning at
       least 2.5 mV on the trim curve (V5), not two steps.

Review of the first lane
------------------------

The first transistor lane (error-free at typ and fast, 63 errors at slow) was read from its
cell and level netlists, its waveforms at slow and a fresh-clone sign-off run, and the revised
plan was broken once more with worked cases. The fixes are in the architecture as revisions
V1 to V7. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - test and state
   * - L1
     - The shared clock path drove one bit, where the slice puts 0.8 mm of spine and sixteen
       bits on clk_coarse, clk_250 and clk_125, so its delay, edges and energy share were
       optimistic.
     - high
     - V1: a spine of 0.8 mm in RC sections to sixteen bits, the lane's bit at the far end and
       the other bits' input stages as loads
     - lane at every corner and its energy row with the spine. The lane with the spines compared 127 bits without error at typ, slow and fast, at 3.69 pJ/b at typ with the front end preset at its operating point.
   * - L2
     - At slow the deserialiser words froze. The load strobe, launched from the falling edge,
       reached the output masters about 520 ps later, in a half period of 473 to 531 ps.
     - high
     - V2: clk_250 retimed once a bit on one bit-clock edge (word_retime), both load strobes
       from that flop with a whole clock period, masters within 10 % of the rail 150 ps before
       the closing edge
     - deser bench at every corner, fine codes 0 and 15 and both spine ends in one transient,
       rows deser_errors, deser_setup, deser_hold, deser_master; lane_prbs. Deser bench: 0 wrong
       words at every corner and at both crossed corners, worst margin 168.5 ps (word_retime setup
       at slow). word_retime now gives the inverse of clk_250, so the words load just after a
       clk_250 rising edge and the hand-over has 3.119 to 3.307 ns of setup (the 3 ns budget is
       met) with 0.101 to 0.197 ns of hold at the bit, which the logic's flow must keep on its
       rx_bits inputs.
   * - L3
     - The walked delay stepped 26.9 ps at slow: coarse taps alternated 93 and 79 ps and the
       fine loads did not track the line.
     - high
     - V3: select lines of the tap tree driven hard enough that tap edges no longer move them
       (the ripple that each tap met was the cause), fine loads made of the line's own
       inverters
     - delay_step met at every corner, 17.9 ps worst at slow with the balanced line; 14.4 ps at
       ss, 1.14 V, -40 C and 10.1 ps at ff, 1.14 V, 125 C (doc/notes/clock.rst)
   * - L4
     - The sign-off outgrew CI on two cores: the offset bench alone cost about 115 CPU minutes.
     - high
     - V4: one paused transient a mismatch sample, one lane a corner on trained codes, CPU
       seconds of every ngspice run in the bench logs
     - met. The offset bench runs about 10 CPU s a sample, and CI prints its own CPU time and each
       bench's share. CI on a fresh clone of commit 70437e2 took 100 CPU minutes in all
       (doc/notes/lane.rst, shares of the sign-off), against 225 on 6fef363.
   * - L5
     - offset_cal's two-step acceptance rejects well-matched slicers under 1 mV rms of noise.
     - high
     - V5: acceptance k codes either side, spanning at least 2.5 mV on the trim curve
     - cocotb case offset_cal_noise with +0.2 and -0.2 mV offsets on the model's parameters:
       met (worst residual 0.67 mV against 1.5, no rejections); offset_cal counts its last two codes over 512 words
   * - L6
     - lane.phase_error_ps could not see a wrong sampling point, because a decision offset
       searched on the lane's own PRBS run returns the eye centre.
     - medium
     - V7: the sampling point from the final run's clock edges plus the aperture's decision
       offsets
     - known-answer test tests/test_sampling_phase.py (150 ps reads 150 ps within 5 ps): met.
       The lane prints phase_error_ps at every corner.
   * - L7
     - The offset row at the fully trained code counts eye_centre's transmit correction as
       offset.
     - medium
     - V5: the offset row at offset_cal's code on each sample; eye_centre's shift reported
       against the model's transmit offset
     - offset bench runs the RTL of offset_cal on each sample's transistor decisions; cocotb
       case transmit_offset on the model's parameters: shifts of 32.68 to 41.50 mV (mean
       36.17 mV) for a 35 mV transmit offset, one slicer 1.50 mV beyond the case's 5 mV after
       four recorded attempts, a listed miss in signoff/pending
   * - L8
     - The leaf schematics cannot be read as circuits: every connection is a net label.
     - medium
     - the front end's cells redrawn with wires
     - tia and tia_replica redrawn with wires. The slicer is still drawn with labels and is
       redrawn with the layout of the front end (pending as layout_rx_frontend).
   * - L9
     - At ss, 1.14 V, -40 C the self-biased TIA drew 0.40 mA and its input resistance was
       76 ohm against 60.
     - high
     - the pull-up's gate biased from a divider of the TIA's own input through a large
       capacitor, so its drive tracks the threshold
     - rows tia_input_resistance_extremes (both supplies and temperatures at each corner) and
       the crossed configuration signoff/crossed.toml: 58.7 ohm worst. The transimpedance
       misses its window with the resistors at the other extreme from the transistors
       (189 and 258 ohm), which stands in signoff/pending.

Review of duty correction at the slicer pins
--------------------------------------------

The clock_chain bench showed that the path after clk_buffer moves the odd slicer's clock edge
47.8 ps early at slow with no mismatch, where the timing budget allows 10 ps either way. A
revised plan moved the corrector's averagers from clk_buffer's outputs to the clk and clkb pins
of the bit at the far end of the spine, so that the loop would close through delay_coarse, the
spine and that bit's own delay_fine and split, and made the split symmetric. A reviewer who
had only the specification and that plan broke it with the cases below, from the plan's own
figures and without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - test and state
   * - C1
     - The loop already rings with a 90 ns period and settles in 400 ns, a damping of about
       0.15. At a 10 MHz crossover the integrator, the averagers (8 MHz), the squarer's input
       pole (29 MHz) and 4 ns of path delay leave about 5 degrees of phase margin at slow.
     - high
     - crossover at 1 MHz or below (vb capacitance or OTA gm), at least 60 degrees at every
       corner
     - not built, because the loop stays in clk_buffer. The same finding held for clk_buffer's own
       loop, which rang at fast with the long input pair. It was damped (a quarter of the OTA's
       tail current, 3.8 pF on vb), and without mismatch its duty at 388 ns lies within 0.53 ps of
       its 800 ns value at every corner (hand runs, doc/notes/clock.rst).
   * - C2
     - A closed loop through the coarse line costs about 12 CPU s a simulated nanosecond, so
       settling takes 90 CPU minutes a corner, and after C1 more than 3 hours.
     - high
     - preset vb, avgp and avgn from one long settled run a corner (a make target), short runs
       in CI that fail on drift of vb
     - not built as a shared run. Each lane and aperture run now settles its own clock front
       first and presets the corrector from it (T1 below).
   * - C3
     - A loop that equalises the high times of clk and clkb leaves the difference of the two
       split paths' delays in the spacing. A transmission gate that tracks an inverter to
       25 % over corners leaves about 5 ps at slow.
     - high
     - sense the spacing itself (a latch set by clk and reset by clkb, averaged against its
       complement), or a split whose two paths are the same gates
     - clock_split, two stages on each side with a cross-coupled pair on the middle nodes: its
       own skew is 0.2, -0.9 and 1.3 ps at typ, slow and fast (clock_chain). The run with the
       gate sizes moved 30 % was not made.
   * - C4
     - The sensing bit's own mismatch lands on the other fifteen bits, which doubles the
       variance of their error. With 2 ps sigma for delay_fine and split, the worst of 15 bits
       over 30 samples is about 9 ps before any systematic term.
     - medium
     - average detectors at several bits onto one node
     - not built. Each bit's own delay_fine and clock_split were not run over mismatch, which
       stands in signoff/pending under duty_budget.
   * - C5
     - Only fine code 15 is measured; switched loads that move rise and fall unequally would
       turn part of the 120 ps fine range into duty error.
     - medium
     - run the sensing bit and a far bit at codes 0 and 15 crossed
     - not run. clock_chain measures fine code 15 only.
   * - C6
     - A coarse tap change during training can leave one runt half cycle, which kicks the loop
       by about 31 ps and rings for 400 ns.
     - medium
     - glitch-free tap change, slower loop, a wait after each coarse change
     - not applicable to the loop in clk_buffer, whose input lies ahead of the taps. The delay
       bench counts no short clk_250 cycle while the taps walk at every corner.
   * - C7
     - With no forwarded clock the squarer input rests at vb and the loop closes at DC through
       about 40 inverters and 4 ns, so it can oscillate or park the line at mid-rail.
     - medium
     - hold vb at the self-biased trip point until a clock is present, clamp its range
     - not run for the loop in clk_buffer, which closes through its own squarer only.
   * - C8
     - The 8 um by 2 um pair cuts the offset sigma from 2.4 to 0.6 ps, yet the worst slow sample
       moved only from -10.25 to -7.08 ps, so about -3 to -4 ps at slow is not mismatch.
     - medium
     - report and cancel the corrector's error without mismatch at each corner
     - the cause was the OTA's own offset, its mirror node 68 mV below vb at slow. A 1 um by
       2 um mirror at the lower current takes the settled error without mismatch to 0.53, -0.35
       and 1.18 ps at typ, slow and fast (800 ns hand runs, doc/notes/clock.rst).
   * - C9
     - The sense nets run 0.8 mm beside clock nets, and on a schematic spine their shields
       are only a claim.
     - low
     - estimated asymmetric coupling in the bench, a fault that swaps avgp and avgn
     - not applicable, because no sense net leaves clk_buffer.

The revision was not built. C1, C2, C6 and C7 make a loop through the delay line a slower,
costlier and riskier circuit than the error it removes, and C3 applies to any split. A run of
the path with its inner nodes saved then showed where the loss arises (doc/notes/clock.rst): the
two inverters of each coarse pair carry different loads, which loses 0.76 ps a pair at slow, and
the input buffer of delay_fine loses 6 to 13 ps behind the spine's slow edge. The corrector stays
in clk_buffer, and the loss is removed where it arises. The split was made symmetric first
(clock_split), and its own skew is under 2 ps at every corner.

With a copy of the tap buffer's gate, loaded like a tap, on every second line node and the
input buffer of delay_fine re-sized, the path after clk_buffer moves the odd slicer's edge by
-3.1, -0.6 and 3.2 ps at coarse tap 31 and by -2.1, 5.4 and 4.1 ps at tap 0 (typ, slow, fast,
clock_chain without mismatch), against -3.1, -46.5 and -12.9 ps at tap 31 before. The taps are
28 % longer, and every delay row is still met.

Review of the trained lane
--------------------------

The lane trained on the model and held PRBS7 at every corner on the schematic. Its netlists,
pending list, link cases and plots were then read, and a reviewer who had only the
specification and the plan for the drawn front end broke that plan with the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - test and state
   * - T1
     - The lane and the model's aperture run sample with clk_buffer's corrector unsettled. The
       forwarded clock held its first bit for 2.5 ns and the runs ended within about 100 ns of
       a start at half the supply, and the two slicers' decision offsets differed by 48.5 ps at
       typ.
     - high
     - clock at its normal period from time zero, a settling run of the clock front inside each
       bench, presets of its nodes at the same phase, vb's drift printed
     - met at every corner on the schematic: 0 errors in 127 bits, vb moved -0.100, -0.241 and
       0.074 mV over the lane runs at typ, slow and fast, and clk to clkb held within 4 ps over
       the thirds of each run (doc/notes/clock.rst, start of the lane and aperture runs). The
       48.5 ps came from an even slicer whose decisions never changed in the aperture window.
   * - T2
     - An .ic on a node that the extracted netlist does not have, or a second rx_frontend,
       passes with only an ngspice warning, so the drawn front end would lose its presets.
     - high
     - run_deck fails on both warnings; front-end presets take their names from the simulated
       netlist; a level that the cell netlist defines is not included again
     - tests/test_run_deck.py and tests/test_netlist.py pass. The offset, trim, model and lane
       decks instantiate rx_frontend, which signoff/tram_line.toml lists with its layout, and
       they run on the extracted netlist in the CI run named in the README.
   * - T3
     - The drawn block pushes CI past its limit on two cores. The locked row
       frontend_offset_residual reruns 90 offset samples on the drawn block, and the settling
       runs of V9 add to the lane and the aperture run.
     - high
     - the layout fault taken from LVS, so no fault reruns the offset samples; one extracted
       offset sample and one extracted lane at slow measured first; the CPU of each bench from
       the fresh-clone CI run
     - met. Magic's extraction held 414 transistor instances against 184 on the schematic.
       The benches simulate it with the parallel fingers merged (``make pex``, 184
       instances), and the offset bench keeps only the input gates of each deser4
       (doc/notes/lane.rst, merged fingers and the deserialiser's inputs). With S1 and S2
       below, the drawn block's own row is its input impedance and the offset samples run
       once, and CI on a fresh clone of commit 70437e2 took 100 CPU minutes (408 on 112a575).
   * - T4
     - Kit standard cells as the trim decoders would fail LVS against the slicer's own NAND
       devices.
     - medium
     - the decoders are drawn from the schematic's own devices
     - met. LVS of rx_frontend matches every device (signoff/rx_frontend.toml, lvs).
   * - T5
     - No layout slip can move the drawn block's offset row, so a layout fault aimed at it
       would never be caught and would rerun 90 samples.
     - medium
     - the layout fault is an LVS slip from the start
     - met. tests/faults/rx_frontend_replica_to_tia.patch wires a replica unit's output to
       tia_out, and LVS of signoff/rx_frontend.toml refuses it (ports tia_out and ref
       shorted).
   * - T6
     - The lane bench and the model import each other.
     - low
     - the lane's deck pieces moved into tramline.lane_deck, below both
     - tests/test_layers.py: nothing in tramline/ or model/ imports the lane bench, which
       sits in lane/ above both

Review of the drawn front end
-----------------------------

CI on a fresh clone of commit a7ef659 ran green in 2359 s on 8 cores and 240 CPU minutes on a
quiet machine, with SIGNOFF OPEN on all three configurations. Its verdicts, pending list,
per-bench times, extracted netlist and layout plot were read, the model's statistical eye was
held against an independent peak-distortion calculation on the link cases (within 2 mV at
every corner), and a reviewer who had only the specification and the plan with V12 to V15
broke those revisions with the cases below. The ids S1 to S5 belong to this review and are
not the second reading's cases of the same names.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - test and state
   * - S1
     - Dropping a bench under a locked row fails the row. frontend_offset_residual and the
       model bench's training_time and timing_margin were locked, so a configuration without
       their bench fails them at every corner, and a project copy of a limits file that
       differs from the lock fails ``signoff lock``.
     - high
     - V12: the lock changes with the stage. The drawn block's own row becomes
       frontend_input_resistance on a short ac bench (benches/frontend.sp), and training_time
       and timing_margin read the lane bench, which prints both. The limits files are copied
       from the lock first.
     - met. ``signoff lock`` passes on the copied limits, frontend_input_resistance is met on the
       extracted block (42.5, 59.9 and 31.1 ohm at typ, slow and fast, SIGNOFF PASS for
       signoff/rx_frontend.toml), and training_time and timing_margin are judged from the lane
       bench (86.7 to 88.0 us, 0.865 to 0.911 UI) in the CI run of 70437e2
   * - S2
     - The first compute budget was below the measured shares. A lane took 23 CPU minutes at
       one corner, and the block benches with the slicer fault's rerun about 61, so CI would
       still need about 183 CPU minutes with only the duplicates removed.
     - high
     - V13: the budget is built from CI's measured shares, with named cuts (the model bench
       out of the sign-off, the clock front settled once in the lane, the slicer fault on a
       bench of its own, the trim rows from the lane's deck, shorter delay and deser runs)
     - met. CI on a fresh clone of 70437e2 took 100 CPU minutes and 1259 s on 8 cores against
       155, with every row met before still met and all five faults caught; the share of each
       bench is in doc/notes/lane.rst (shares of the sign-off)
   * - S3
     - The first logic budget of 2,500 flops cannot be met, because about 2,500 flops already
       sit outside the training engines and offset_cal's 32 codes and ones counters cannot be
       shared.
     - high
     - V14: at most 25,000 instances and 4,000 flops, the gate a routed flow within 45 CPU
       minutes
     - pending: the flow bench is not in CI yet (flow_setup, flow_hold and flow_violations in
       signoff/pending)
   * - S4
     - Inverters into a NAND SR latch lose every zero, because both inverter outputs are low
       through reset and a NAND latch then forces q and qb high where deser4 samples them.
     - high
     - V15: the inverters drive an SR latch of two NOR gates, which holds through reset, and
       the slicer bench checks that q holds through the reset half
     - pending: the slicer is not drawn again yet (the slicer rows and offset_residual in
       signoff/pending)
   * - S5
     - A trim deck cut to three codes no longer measures the model's curve, because the trim
       bits do not add (code -63 measures 147.2 mV at typ against 202.4 mV summed from its
       bits).
     - medium
     - V13: the lane bench prints the trim rows at every corner from its own 21-code deck, and
       the trim bench keeps the same deck at typ, where the range is smallest, for the row
       that the trim-bank fault must move
     - met. The lane prints trim_range_mv and trim_unresolved_codes at every corner (107.3,
       112.2 and 115.6 mV, none unresolved), and rx_frontend_trim_units is caught by
       model_trim_range_typ on the trim bench (54.7 mV against 90) in the CI run of 70437e2
