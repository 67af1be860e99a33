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
       takes the first window with failing codes on both sides
     - delay bench, row delay_range; cocotb case near the span's end; lane_prbs at fast.
       Met on the schematic: the walked span is 1952, 2740 and 1433 ps at typ, slow and fast. The cocotb case is pending with the logic.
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
     - cocotb case with a transmitter that ignores tx_mode. Pending: the logic is not built.
   * - R8
     - With no forwarded clock the word clock stops, so neither trained nor fault is ever set.
     - medium
     - clock watchdog on the receive die's reference clock
     - cocotb case with no forwarded clock, Icarus reset test. Pending: the logic is not built.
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
plan. All four concern the training logic, which is not built yet, so each rule is written
into the logic's description in doc/logic.rst and each case stands in signoff/pending until
the cocotb bench carries it.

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
     - cocotb case with a 40 mV slicer offset and a wide eye. Pending.
   * - S2
     - With 5 ps a code, 400 ps windows and 10 ps of skew, bit A passes at code 0 and its
       first complete window is centred at code 139, while bit B is centred at code 41.
       One coarse code cannot serve both (A needs fine code 99), so training faults or
       misplaces A although the skew is two codes. It depends on the clock phase at code 0,
       so three corners can pass and other parts fail.
     - high
     - record every complete window of each bit and choose one window a bit with the
       centres closest together; add the largest bit-to-bit skew to the minimum span
     - cocotb case with the window edge at code 0 for one bit. Pending.
   * - S3
     - The receive div4 and the transmit word clock leave reset independently, so the
       16-bit boundary can sit at any of 16 places. PRBS7 with a self-seeding checker passes
       at every slip, so trained rises with rotated words.
     - high
     - an alignment state with a time-out: a tx_mode value sends a word with a unique
       boundary and each gearbox slips until it matches
     - cocotb case comparing user words from several starting phases. Pending.
   * - S4
     - With a 1.43 mV trim step and 1 mV rms of noise, the best code can sit 2.1 mV from the
       threshold at one of the two acceptance points, where 1.6 % of 512 decisions go the
       wrong way, so "stuck" fails on a healthy slicer and training reports a calibration
       fault.
     - medium
     - accept a trim when at least 90 % of decisions are high two steps above and at most
       10 % two steps below; include the stated noise in the cocotb link model
     - cocotb case with 1 mV rms noise on a good slicer. Pending.
