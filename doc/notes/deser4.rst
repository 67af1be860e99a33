Deserialiser, word retiming and clock spines
============================================

Design
------

``deser4`` converts one slicer's 1 Gb/s stream into four-bit words at 250 MHz. It contains eleven static master-slave flops built from transmission gates with gated keepers, all clocked on the rising edge of ``clk`` through one local clock pair (``ck``, ``ckb``). Data enters through an inverter and the whole register holds complemented bits, which the output inverters restore.

Four flops form the shift register (``d`` to ``s0`` to ``s3``), so after four clocks ``s3`` holds the earliest bit. Four output flops run on the same clock. A transmission-gate multiplexer in front of each one selects the shift register while ``load`` is high and recirculates the flop's own state otherwise, so ``q`` is static between loads. ``q[0]`` holds the earliest bit and ``q[3]`` the latest.

``load_en`` is no longer ``clk_250`` itself. Each bit retimes ``clk_250`` once in ``word_retime``, a flop of the same design clocked on the rising edge of ``clk_mid`` (the node of the clock split that has the phase of ``clkb`` and drives only the ``clk`` inverter). Its output stage is a single inverter, so its output ``word`` is the inverse of the sampled ``clk_250``, and ``word`` drives the ``load_en`` pins of both deserialisers. Inside ``deser4`` two rising-edge flops (``sample`` and ``retime``) sample ``word``, and a NOR gives ``load`` for exactly one clock after ``word`` rises, which follows a falling edge of ``clk_250``. The strobe is launched from a rising edge and the output flops load on the next one, so the path from the clock through the strobe, the multiplexer and the master gate has a whole period.

The ``clk_250`` edges arrive close to the rising edges of ``clk`` (from 107 ps after them at fine code 0 to 71 ps ahead of them at fine code 15 at slow, and from 55 ps after to 36 ps ahead at fast), so ``word_retime`` samples them about half a period away on either side. Both deserialisers take their strobe from this one flop, and the window for ``clk_250`` is a whole bit clock period less the flop's setup and hold.

The even cell's ``sample`` flop takes ``word`` on the rising edge of ``clk`` half a period after ``word_retime`` launches it, so that path (the clock to output of ``word_retime``, the ``load_en`` inverter and the master gate) is kept short. ``clk_mid`` switches a little ahead of the heavily loaded ``clkb``, which gives it more of the half period. The odd cell's ``sample`` flop closes on the same edge that launches ``word``. Its copy of ``word`` therefore passes four kit buffers (``sg13g2_buf_1``) in ``bit_words``, which hold it past that edge at fast, while its setup still has a whole period.

``div4`` contains five flops of the same design with an asynchronous clear. Two flops form a reset synchroniser, so ``rst_n`` low clears both outputs at once and the release reaches the counter on the second ``clk`` rising edge. A Johnson pair divides by four and gives ``clk_250``. A fifth flop toggles on the cycle in which ``clk_250`` rises and gives ``clk_125``, so both outputs are flop outputs that change on the same ``clk`` edge.

Clock spines
~~~~~~~~~~~~

The sixteen bits sit at a 50 um pitch, so ``clk_coarse``, ``clk_250`` and ``clk_125`` each run on a spine of 0.8 mm (70 ohm and 160 fF) from ``rx_clock`` (``clock_spines`` in spice/rx_clock.spice). Each spine is a ladder of sixteen pi sections of one bit pitch (4.375 ohm, 5 fF at each end). They are plain SPICE resistors and capacitors, because the spine is metal wire and the kit's rppd and cap_cmim model poly resistors and MIM capacitors. Each spine is driven by a kit ``sg13g2_buf_16``, and ``div4`` takes its clock from the root of the ``clk_coarse`` spine, behind its driver. ``clk_250`` therefore passes the coarse driver, ``div4`` and its own driver, and the bit clock passes the coarse driver, its spine, ``delay_fine`` and the clock split, all made of the same kit devices. The second driver places the ``clk_250`` edges after those of the bit clock at fine code 0, which the hand-over to the logic needs (section Timing). The lane's bit sits on the far tap (800 um), the other fifteen bits on taps 1 to 15.

The other bits and the logic load the spines as capacitors of their measured input charge over a full edge, the largest of typ, slow and fast. Transistor instances would add about 1500 devices to the lane (fifteen ``word_retime`` flops of 22 devices, thirty-two kit flops of 34 and fifteen input inverters), so they are left out to keep the lane inside its CPU budget.

.. list-table::
   :header-rows: 1

   * - spine
     - load on each tap
     - taps
   * - ``clk_coarse``
     - ``delay_fine`` input, 3.2 fF
     - 1 to 15
   * - ``clk_250``
     - ``word_retime`` input, 5.3 fF
     - 1 to 15
   * - ``clk_250``
     - clock of one kit flop (``sg13g2_dfrbp_1``) of the logic, 4.0 fF
     - 1 to 16
   * - ``clk_125``
     - clock of one kit flop of the logic, 4.0 fF
     - 1 to 16

The input charges come from a hand-run deck (build/dev/deser/cin.sp, run with ``signoff sim`` at typ, slow and fast on the schematic). ``delay_fine`` took 2.97, 2.85 and 3.12 fF, ``word_retime`` 5.01, 4.79 and 5.25 fF and the kit flop's clock 3.73, 3.57 and 3.92 fF.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - direction
     - function
   * - deser4
     - ``d``
     - in
     - slicer ``q``
   * - deser4
     - ``clk``
     - in
     - the slicer's own clock (``clk`` for the even slicer, ``clkb`` for the odd one)
   * - deser4
     - ``load_en``
     - in
     - ``word`` from the bit's ``word_retime``
   * - deser4
     - ``q[3:0]``
     - out
     - word, ``q[0]`` earliest
   * - word_retime
     - ``d``
     - in
     - ``clk_250`` from the spine
   * - word_retime
     - ``clk``
     - in
     - the bit's ``clk_mid`` (phase of ``clkb``)
   * - word_retime
     - ``q``
     - out
     - ``word``, the inverse of the sampled ``d``, to both deserialisers
   * - div4
     - ``clk``
     - in
     - delay_coarse output
   * - div4
     - ``rst_n``
     - in
     - asynchronous clear, active low
   * - div4
     - ``clk_250``, ``clk_125``
     - out
     - clk/4 and clk/8, low in reset

The ports of ``deser4`` are unchanged. ``word_retime`` is a new leaf cell, and ``rx_bit`` now places the fine delay, the clock split, ``word_retime``, the odd cell's hold buffers and both deserialisers in ``bit_words``.

Timing
------

Let ``n`` be the rising edge of ``clk`` nearest a falling edge of ``clk_250`` at the bit. ``word_retime`` takes the new level on the ``clk_mid`` edge half a period later, the even cell's ``sample`` flop on ``n + 1`` and the odd cell's on the ``clkb`` edge at ``n + 1.5``. The even outputs load on ``n + 2``, the bit-clock edge nearest the next rising edge of ``clk_250``, and the odd outputs on ``n + 2.5``. ``q`` therefore changes 0.1 to 0.9 ns after a ``clk_250`` rising edge, and the logic captures it on the following one, at about ``n + 6``.

The logic's flops sit on the same spine as the bit's ``clk_250`` tap, so the time from each ``q`` change to the next ``clk_250`` rising edge at the bit is the setup slack of the hand-over, and the time from the last rising edge to the change is its hold slack. The latest change comes from the odd cell at fine code 15, which loads half a period after the even cell on a bit clock that lags ``clk_250`` most. The earliest comes from the even cell at fine code 0, whose bit clock leads ``clk_250``.

The word that the logic captures on a ``clk_250`` rising edge whose nearest bit-clock rising edge is ``m`` holds these slicer decisions:

.. list-table::
   :header-rows: 1

   * - word
     - decisions, ``q[0]`` to ``q[3]``
   * - even
     - ``clk`` rising edges ``m - 9`` to ``m - 6``
   * - odd
     - ``clkb`` rising edges ``m - 8.5`` to ``m - 5.5``

The eight bits of one word pair are therefore consecutive, starting with the even slicer's decision at ``m - 9``. The first bit's decision reaches ``q`` five bit-clock cycles later (plus the output flop's delay) and the logic's flop nine cycles later, two more than before the inverse of ``clk_250`` was sampled. The grouping is the same at fine codes 0 and 15, at both ends of the spine and at every corner run below, as long as ``word_retime`` keeps its setup and hold.

Results
-------

The testbench (benches/deser.sp) drives ``clock_spines`` from kit inverters at 1 GHz as the coarse line's output and places four ``bit_words`` in one transient: fine code 0 and fine code 15, each on the near tap (50 um) and on the far tap (800 um). The two near-end cases are loads in addition to the fifteen of ``clock_spines``, so the spines carry three bits more than in the lane. Kit flops on each case's ``clk`` and ``clkb`` stand in for the slicers and launch PRBS7 decisions, and 36 fF on each clock stands for the rest of the slicers' clock input. Each ``q`` carries 10 fF. The run is 23 ns with a 50 ps largest step, and everything from 10 ns on is judged by ``tramline.deser``. The first word after reset is left out, because ``clk_250`` stays low until about 5.3 ns and the word read at about 9.3 ns still holds the load from the start of the run.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``errors``
     - words read 50 ps before each ``clk_250`` rising edge that differ from the grouping above, over all cases
   * - ``setup_ps``
     - time by which the master of ``word_retime`` has been within 10 % of its rail before the ``clk_mid`` pin edge that closes it, worst over every edge and case
   * - ``hold_ps``
     - time from the flop's own ``ck`` closing the master gate until the master's input leaves 10 % of its rail, worst over every edge and case
   * - ``master_ps``
     - the settling time of ``setup_ps`` for the eight output masters of both deserialisers against their own clock pin, worst over every edge and case
   * - ``strobe_setup_ps``, ``strobe_hold_ps``
     - the same two figures for the ``sample`` flop of both deserialisers, whose input is ``word``
   * - ``skew_CASE_ps``
     - mean time from the nearest rising edge of the bit clock to each ``clk_250`` edge at the bit
   * - ``q_setup_ns``
     - time from each ``q`` change of both deserialisers to the next ``clk_250`` rising edge at the bit, worst over every change and case
   * - ``q_hold_ns``
     - time from the last ``clk_250`` rising edge at the bit to each ``q`` change, worst over every change and case
   * - ``groupings``
     - number of different word groupings that fit the four cases best
   * - ``cpu_s``
     - ngspice's analysis time

Results of ``signoff sim signoff/tram_line.toml deser --corner CORNER`` on the schematic cells, with the crossed corners given by ``--at temp=-40 --at vdd=1.14`` at slow and ``--at temp=125 --at vdd=1.14`` at fast.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - ss, 1.14 V, -40 C
     - ff, 1.14 V, 125 C
     - limit
   * - ``errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - words compared
     - 24
     - 24
     - 24
     - 24
     - 24
     - at least 24
   * - ``setup_ps``
     - 259.5
     - 168.5
     - 324.5
     - 177.0
     - 271.0
     - at least 150
   * - ``hold_ps``
     - 432.1
     - 412.6
     - 454.5
     - 427.3
     - 435.7
     - at least 150
   * - ``master_ps``
     - 275.4
     - 196.5
     - 342.7
     - 214.7
     - 296.8
     - at least 150
   * - ``strobe_setup_ps``
     - 267.1
     - 187.4
     - 335.7
     - 195.2
     - 291.7
     - at least 150
   * - ``strobe_hold_ps``
     - 277.9
     - 384.4
     - 199.5
     - 354.1
     - 261.3
     - at least 150
   * - skew, near end, code 0 (ps)
     - 75.9
     - 103.6
     - 51.6
     - 99.9
     - 68.8
     -
   * - skew, near end, code 15 (ps)
     - -53.4
     - -69.0
     - -35.8
     - -73.7
     - -44.7
     -
   * - skew, far end, code 0 (ps)
     - 78.7
     - 107.0
     - 54.9
     - 103.9
     - 71.0
     -
   * - skew, far end, code 15 (ps)
     - -50.9
     - -66.2
     - -31.6
     - -70.8
     - -41.3
     -
   * - ``q_setup_ns``
     - 3.224
     - 3.119
     - 3.307
     - 3.127
     - 3.251
     - more than 3
   * - ``q_hold_ns``
     - 0.137
     - 0.197
     - 0.101
     - 0.192
     - 0.120
     -
   * - ``groupings``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``cpu_s``
     - 184.8
     - 171.9
     - 229.3
     - 176.4
     - 191.2
     - under 150 at slow

A master that is disturbed when its gate opens is counted from the end of that disturbance, so ``setup_ps`` and ``master_ps`` can be set by the opening edge rather than by the data. At slow ``word_retime`` showed 169 to 173 ps of setup at fine code 0 and 331 ps at code 15, and 595 to 618 ps of hold at code 0 and 413 to 415 ps at code 15. The spread between the spine ends (up to 23 ps where the skews differ by 3 ps) is the resolution of the 50 ps largest step.

The skews come from the transistors at each corner, with the reworked ``delay_fine`` (fine loads made of the line's own inverters). Fine codes 0 to 15 span 173 ps at slow and 87 ps at fast, and the spine ends differ by 3 to 4 ps. From the slow figures, ``word_retime`` keeps 150 ps of hold for skews down to about -330 ps and 150 ps of setup up to about +120 ps. ``q_setup_ns`` falls by as much as the bit clock moves later, and ``q_hold_ns`` by as much as it moves earlier. A later ``delay_fine`` may therefore make the bit clock at most about 110 ps later at slow (for ``q_setup_ns``), 20 ps earlier at slow (for the setup of ``word_retime``) and 100 ps earlier at fast (for ``q_hold_ns``). The bench must be rerun with it.

``cpu_s`` misses its budget at slow. The run grew from 22 to 24 ns, and these runs shared the machine with other simulations. The 22 ns run of the first attempt below took 156.6 s at slow against 121.7 s for the same length before, so the budget needs a run on an idle machine.

At slow the 24 ns deck spent 78.0 of its 85.1 s of ngspice analysis in device load, over 1444 time points (186 of them rejected) and 6197 Newton iterations. The 50 ps largest step bound 7 of the 1256 accepted steps, so the points follow the truncation error at the clock edges of the four cases, and about a fifth of them fell inside the 30 ps ramps of the coarse clock's pulse, whose corners are breakpoints that cut the step. The coarse clock is now a smooth square wave (the tanh of a sine) with the pulse's crossings. The reset is released at 1 ns instead of 2 ns, so ``clk_250``, the judged window (from 10 ns) and the end of the run (23 ns) move 1 ns earlier, with twelve bit-clock edges of each case judged and three words of each deserialiser compared as before. The data and the bit clock keep their times, so each word holds other decisions than before. The deck saves only the 123 waveforms that ``tramline.deser`` reads, which gave the same figures to the last digit at slow. KLU stays, because the sparse default gave the same figures at slow in 80.4 s against 75.5 s, the two started together.

.. list-table:: ``signoff sim -j 1 --out build/DIR signoff/tram_line.toml deser --corner CORNER``, schematic
   :header-rows: 1

   * - figure
     - typ, 24 ns
     - typ, 23 ns
     - slow, 24 ns
     - slow, 23 ns
     - fast, 24 ns
     - fast, 23 ns
   * - ``errors``
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``words``
     - 24
     - 24
     - 24
     - 24
     - 24
     - 24
   * - ``groupings``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``setup_ps``
     - 294.4
     - 283.9
     - 217.2
     - 211.9
     - 344.5
     - 343.6
   * - ``hold_ps``
     - 359.4
     - 359.0
     - 324.6
     - 321.8
     - 398.4
     - 394.6
   * - ``master_ps``
     - 269.2
     - 259.5
     - 174.9
     - 181.3
     - 332.0
     - 331.2
   * - ``strobe_setup_ps``
     - 274.4
     - 277.4
     - 180.6
     - 175.8
     - 332.8
     - 334.7
   * - ``strobe_hold_ps``
     - 255.4
     - 256.8
     - 367.3
     - 362.8
     - 193.1
     - 187.9
   * - CPU s (user and system)
     - 105.8
     - 90.5
     - 101.4
     - 76.0
     - 119.5
     - 106.1

The CPU was measured with ``/usr/bin/time -v`` while three or four simulations of other work shared the eight cores, and over the three corners it fell from 326.7 to 272.6 s. The previous and the present deck, started together at slow, took 104.2 and 81.4 s. The margins move by up to 10.5 ps while the skews move by 2.2 ps at most, because each margin is interpolated between time points that lie up to 50 ps apart where the node settles. That is the deck's own resolution, and the same deck at typ with the truncation tolerance tightened from 7 to 6 moved ``hold_ps`` by 6.9 ps.

A hand-run deck of ``clock_spines`` with two ``delay_fine`` at the far tap (build/dev/deser/tap.sp, ``signoff sim build/dev/deser.toml tap --corner slow`` and ``fast``, schematic) gave the far-end edges. From 10 to 90 % they take 182 ps on ``clk_250``, 139 ps on ``clk_125`` and 135 ps on ``clk_coarse`` at slow, and 97, 74 and 74 ps at fast. The spine driver on ``clk_coarse`` delays the edge by 133 ps at slow and 68 ps at fast, and the spine itself by 8 ps.

The whole transistor lane with ``clock_spines`` and the cells before the last change (``word_retime`` on ``clkb``, no hold buffers) compared 127 bits of PRBS7 with no error at typ, slow and fast (``signoff sim build/dev/deser.toml lane --corner CORNER``, schematic, codes from the block benches as the README describes). At slow it took 815 CPU s in all, 414 s of it in the compared run. With the final cells the lane, at the codes that this search had found at each corner, again compared 127 bits with no error at typ, slow and fast (``lane_codes``, ``lane_codes_typ`` and ``lane_codes_fast`` in build/dev/deser.toml, ``python3 -m tramline.lane --codes`` with 8,1,0,0, 5,4,0,0 and 7,5,0,0). The eye was 431, 302 and 519 mV and 0.972, 0.942 and 0.979 UI, and the energy 3.14, 2.33 and 4.45 pJ/b. The slow run took 614 CPU s.

With the present cells the lane at slow (``signoff sim signoff/tram_line.toml lane --corner slow``, schematic), on the codes that the logic trained on the model of the same run (coarse 28, fine 3, trims -6 and -6), compared 127 bits with no error. The eye was 321.49 mV and 0.9571 UI, the energy 2.537 pJ/b and the phase error 0.5 ps. The first compared bit lay 19 bits into the words, inside the 24 bits that the comparison searches.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - ``lane.errors``
     - 0
     - 0
     - 0
   * - ``lane.bits``
     - 127
     - 127
     - 127
   * - ``lane.eye_height_mv``
     - 425.8
     - 295.4
     - 516.8
   * - ``lane.eye_width_ui``
     - 0.960
     - 0.941
     - 0.969
   * - ``lane.energy_pj``
     - 2.93
     - 2.22
     - 4.20
   * - ``lane.phase_error_ps``
     - 2.9
     - 11.6
     - 10.5
   * - codes (coarse, fine)
     - 8, 1
     - 5, 4
     - 7, 5

Design notes
------------

The hand-over to ``clk_250`` had 0.96 to 1.23 ns of setup slack against the 3 ns of the architecture (this bench, five corners, before the change below). ``word`` followed the rising edges of ``clk_250``, and the strobe and the output flops take two more bit-clock cycles, so ``q`` changed in the middle of the ``clk_250`` period. The load now follows the falling edges of ``clk_250``, two cycles earlier, so ``q`` changes just after a rising edge. Because the odd cell loads half a period after the even cell and the fine codes move the bit clock by 173 ps at slow, the changes at slow spread over about 0.7 ns, which leaves about 0.3 ns of the 1 ns between the edge and the 3 ns limit. Two attempts were made, and the second met.

Attempt 1 put a second inverter in front of the master of ``word_retime``, so that it sampled the inverse of ``clk_250``, with the spines unchanged. At slow (``signoff sim signoff/tram_line.toml deser --corner slow``, schematic, the 22 ns run judged from 7 ns) ``q_setup_ns`` was 2.964 and ``q_hold_ns`` 0.356, so it missed by 36 ps. ``setup_ps`` was 284.5, ``hold_ps`` 336.1, ``master_ps`` 199.8, ``strobe_setup_ps`` 177.3, ``strobe_hold_ps`` 412.3 and ``groupings`` 1, with 8 wrong of 24 words. The wrong words were the first word of each cell and case, read at about 10.2 ns, which still held the load from the start of the run because ``clk_250`` first rises at 6.2 ns. The run was therefore lengthened to 24 ns and judged from 11 ns. In the waveforms of that run the latest change (odd cell, fine code 15, far end) came 1.034 ns after the ``clk_250`` edge: 218 ps of skew, 468 ps from the rising edge of ``clk`` to that of ``clkb`` and 348 ps from the odd cell's clock pin to ``q``.

A hand-run deck of one ``deser4`` behind kit inverters like the clock split (build/dev/cq, ngspice on the slow corner's header of the deser run, schematic) showed how much the output flops could gain. The clock pin to ``q`` took 323 ps at slow. Driving ``q`` from the slave node beside the keeper's inverter, doubling the slave gates, and making the master's output inverters 1.5 times and the local clock pair 1.33 times larger gave 255 ps. The masters then settled 16 ps later, each clock pin took 4 fF more, and the register would have had to hold true bits, so the clock spine was changed instead.

Attempt 2 is the design above. The output stage of ``word_retime`` is one inverter (1.68 um and 3.36 um) instead of two, so ``word`` is inverted without a gate in front of the master, and ``div4`` takes its clock behind the ``clk_coarse`` driver. The skews at code 0 moved by 111 ps at typ, 159 ps at slow and 77 ps at fast against the previous results, and every row of the table above is met at the five corners. The worst figures of the hand-over are 3.119 ns of ``q_setup_ns`` at slow and 0.101 ns of ``q_hold_ns`` at fast. The window of ``word_retime`` now lies later in the bit-clock period, so its setup at slow fell from 320.6 to 168.5 ps and its hold rose from 255.5 to 412.6 ps. ``word`` lost one inverter delay, so ``strobe_setup_ps`` at slow rose from 176.3 to 187.4 ps and ``strobe_hold_ps`` at fast fell from 227.5 to 199.5 ps.

The words that the logic captures moved by two bit-clock cycles (section Timing). ``WORD_LATENCY_EDGES`` in model/bench.py and ``word_latency_bits.base`` in the link cases (tests/cases) were changed from 7 to 9 by hand, and the other figures of the link cases were not regenerated. The link case that the lane at slow wrote (link_slow.json of that run) differs from the committed one by up to 5.2 ps in ``delay_ps`` and 5 to 7 ps in ``decision_ps``.

With latency 9 the logic bench (``signoff sim signoff/tram_line.toml logic``) gave 4 failures in 15 cases instead of the 3 listed ones, because ``trim_clipped_one_edge`` also missed. ``eye_centre`` moved bit 2's even trim from 7 to 32 (residual -63.73 mV). The one-case run (``python3 -m tests.logic --cases trim_clipped_one_edge``) passes at latency 7 and misses at 8, 9, 10 and 11. With the link model's noise seed changed by hand from 1 to 2, 3 and 4 it also misses at latency 7, so its pass at latency 7 rests on one noise draw.

The first lane's words froze at slow (review L2). A 40 ns run of the previous ``deser4`` bench at slow with the internal nodes saved (build/dev/deser/l2.sp, ``signoff sim build/dev/deser.toml deser_l2 --corner slow``, schematic) showed the cause. ``load_en`` was sampled on the falling edge of the cell's clock, and ``sample_q`` moved 341 ps after that edge. The NOR raised ``load`` 118 ps later, 31 ps before the rising edge that closes the output masters, and ``load_b`` fell 75 ps after it. The multiplexers therefore never switched in time, and at every closing edge the masters of both cells still sat at their old level (even cell 1.11 to 1.17 V, odd cell 16 to 87 mV), so the keepers held the old word. The ``sample`` flop now samples on the rising edge, which gives the strobe a whole period.

The first run of the new bench at slow put the ``clk_250`` edges 34 to 165 ps after the bit clock's rising edge (``div4`` clocked behind the spine driver), which left ``word_retime`` 119 ps of setup at fine code 0 and 500 ps of hold. ``div4`` now takes its clock ahead of the spine driver, which moves ``clk_250`` about 150 ps earlier.

In the same run the odd cell's output masters were within 10 % of their rail only 40 ps before the closing edge at fine code 15. Their clock pin was low for only 445 ps, because the ``delay_fine`` netlist of that moment gave about 56 ps of duty error at code 15 and slow (the netlist used for the results below gives 493 to 495 ps of high time at both codes). The local clock pair opened the masters 180 ps after the pin edge, and the masters then took 300 ps through two minimum transmission gates in series. The multiplexer and master gates, the shift register's output inverters and the strobe gates were doubled and the local clock buffer was made four times stronger, which gave 202 ps. A first stage of 2 um (8 fF at the pin) instead of 3 um gave 141 ps, so the 12 fF input stays.

The larger clock buffer and a reworked ``delay_fine`` then moved the bit clock later, and at slow the ``clk_250`` edges came 120 to 295 ps ahead of it, which left ``word_retime`` 112 ps of hold at fine code 15. A hand-run deck (build/dev/deser/taps.sp, ``signoff sim build/dev/deser.toml taps --corner slow``, schematic) compared four spine drivers. With ``div4`` clocked behind the ``clk_coarse`` driver the skews at slow were -130 to +41 ps, with a four-inverter driver tapped after its second inverter -272 to -101 ps, and with one ``sg13g2_buf_16`` on every spine and ``div4`` ahead of the ``clk_coarse`` driver -206 to -36 ps. The last one was used until the hand-over change above, because of the four it put the skews nearest the middle of the window and it matches the spines by construction.

The bench then measured the strobe paths from ``word`` as well. With ``word_retime`` on ``clkb``, at slow the even cell's ``sample`` master was within 10 % of its rail only 59 ps before its closing edge (``word_retime`` took 130 ps from its pin to ``ck``, and ``load_en_b`` moved 224 ps later through the slave gate and three inverters), and at fast the odd cell's input held only 76 ps past its closing. Doubling the clock, slave and output stages of ``word_retime`` and the ``load_en`` input and ``sample`` gate of ``deser4`` gave 103 ps at slow and 66 ps at fast. Clocking ``word_retime`` from ``clk_mid`` and passing the odd cell's ``word`` through four kit buffers then gave 176 ps at slow and 228 ps at fast, and raised the hold of ``word_retime`` on ``clk_250`` at slow from 202 to 256 ps.

The first version of ``tramline.deser`` paired the last ``clk_250`` edge of a run with a bit-clock edge a whole period away when no later bit-clock edge was left in the run, and reported +810 ps for one edge in the skew mean. Instants outside the bit-clock edges now raise an error, and the analysis drops the edges past the last bit-clock edge.

The bench first tied its fine codes through two kit inverters in the wrong order, so both the codes and the slicer stand-ins' reset were inverted. The ties were corrected.

ngspice printed no CPU time for ``rusage totcputime`` in batch mode. The bench prints ``rusage time`` (the analysis time), and ``tramline.deser`` reads it from the log. In the first run it was 284 s against 291 s of user time for the whole process. The run was shortened to 22 ns with the judged part from 7 ns, and the largest step raised from 20 to 50 ps.

Earlier notes on the same cells:

- The first schematic declared the outputs as one ``q[3:0]`` pin, and xschem wrote the port as ``q[3],q[2],q[1],q[0]`` on the subcircuit line. The pins are now four separate ``opin`` symbols.
- The first ``div4`` drivers (6 um and 12 um) with 100 fF of assumed route on ``clk_250`` gave 65 ps between the ``clk_250`` and ``clk_125`` edges at typ (40 ns hand run). The drivers were doubled.
- In the first lane the bit clock also passed the kit clock split, and the ``clk_250`` edges came 63 ps after the bit clock's rising edge at typ, inside the odd cell's retiming window. A kit delay gate of about 190 ps then centred them, which failed at slow. The delay gate is removed and ``word_retime`` replaces the per-cell retiming.
