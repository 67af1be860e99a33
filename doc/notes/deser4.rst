Deserialiser and word clock divider
===================================

Design
------

``deser4`` converts one slicer's 1 Gb/s stream into four-bit words at 250 MHz. It contains eleven static master-slave flops built from transmission gates with gated keepers, all clocked from one local clock pair (``ck``, ``ckb``) that a two-inverter buffer derives from ``clk``. Data enters through an inverter and the whole register holds complemented bits, which the output inverters restore.

Four flops form the shift register (``d`` to ``s0`` to ``s3``), so after four clocks ``s3`` holds the earliest bit. Four output flops run on the same clock. A transmission-gate multiplexer in front of each one selects the shift register while ``load`` is high and recirculates the flop's own state otherwise, so ``q`` is static between loads. ``q[0]`` holds the earliest bit and ``q[3]`` the latest.

``load_en`` (``clk_250``) is sampled on the falling edge of ``clk`` and again on the next rising edge. ``load`` is the AND of the falling-edge sample with the complement of the rising-edge sample. It is high for the half cycle that ends at the rising edge on which the retimed ``clk_250`` rises, and the output flops load on exactly that edge.

``div4`` contains five flops of the same design with an asynchronous clear. Two flops form a reset synchroniser, so ``rst_n`` low clears both outputs at once and the release reaches the counter on the second ``clk`` rising edge. A Johnson pair divides by four and gives ``clk_250``. A fifth flop toggles on the cycle in which ``clk_250`` rises and gives ``clk_125``, so both outputs are flop outputs that change on the same ``clk`` edge, through equal two-stage buffers.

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
     - ``clk_250``
   * - deser4
     - ``q[3:0]``
     - out
     - word, ``q[0]`` earliest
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

Timing
------

Let ``clk_250`` rise after the rising edge ``n`` of the div4 clock. The even deserialiser samples it on the following falling edge and loads on rising edge ``n + 1``. The word then holds the bits captured on edges ``n - 3`` to ``n``, and ``q`` changes one clock-to-q delay after edge ``n + 1``. The logic captures it on the next ``clk_250`` rising edge. The odd deserialiser sees its own clock inverted, so it loads half a cycle later and its setup slack is 0.5 ns smaller.

The sampling edge is safe for both deserialisers only while every ``clk_250`` edge falls inside the first half of the even clock cycle. The window is set by the delay of ``div4`` from ``clk`` to ``clk_250`` (about 0.25 ns at typ) less the time by which the coarse clock runs ahead of the bit clock (0 to 150 ps). The even cell needs the window to end before the falling edge, and the odd cell needs it to start after the rising edge. The ``div4`` output delay must therefore stay between about 0.2 ns and 0.45 ns at every corner.

Results
-------

The testbench drives ``div4`` and an even and an odd ``deser4`` from kit inverter chains, with PRBS7 data that changes 200 ps after each bit clock edge. ``clk_250`` carries two ``load_en`` inputs, 60 fF for the other thirty and 50 fF for the logic. Each ``q`` drives a kit flop clocked by ``clk_250`` and 10 fF of route. Words are compared from 25 ns on. The second run delays both bit clocks and their data by 150 ps against the ``div4`` clock.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - typ, bit clocks 150 ps late
   * - errors
     - 0
     - 0
   * - words compared (even and odd)
     - 38
     - 38
   * - q_slack_ns (worst of even and odd)
     - 2.57
     - 2.42
   * - q_hold_ns (``clk_250`` rising to the next ``q`` change)
     - 0.88
     - 1.03
   * - latency from ``d`` to ``q[0]``, even and odd
     - 5.10 ns, 5.06 ns
     -
   * - div_skew_ps
     - 26.5
     -

The typ column comes from the deser testbench at the typical corner. Slow and fast were not run.

Design notes
------------

- The first schematic declared the outputs as one ``q[3:0]`` pin, and xschem wrote the port as ``q[3],q[2],q[1],q[0]`` on the subcircuit line. The pins are now four separate ``opin`` symbols.
- The first ``div4`` drivers (6 um and 12 um) with 100 fF of assumed route on ``clk_250`` gave 65 ps between the ``clk_250`` and ``clk_125`` edges at typ (40 ns hand run). The drivers were doubled and the route was removed from the testbench, because the route belongs to the level above. The skew is still 26.5 ps (``clk_125`` early) because ``clk_250`` carries about 80 fF more load than ``clk_125``.
- A 180 ns run of the testbench at typ did not finish within 18 minutes and was stopped. The runs were shortened to 100 ns each.
- The hand-over slack is under the 3 ns that the architecture asks for. Loading on the edge that follows the retimed edge gives 3 ns of setup slack to the even cell only, and the odd cell loads half a cycle later. Moving the load a cycle earlier is not possible without sampling ``clk_250`` close to one of its own edges.

In the lane the bit clock also passes the kit clock split, so the window moved: the first run
at typ put the clk_250 edges 63 ps after the bit clock's rising edge and the odd cell loaded
wrong words. rx_clock now delays div4's clock by about 190 ps (doc/notes/lane.rst).
