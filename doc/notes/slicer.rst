Slicer
======

Design
------

The slicer is a StrongARM latch followed by an output latch. The StrongARM
evaluates while ``clk`` is high and resets its outputs (``latch_p``,
``latch_n``) and the drains of the input pair while ``clk`` is low. ``q`` is
high when ``inp`` is above ``inn`` and holds for the whole cycle.

The input pair is nmos (24 um, l = 0.15 um). With the replica level near
0.6 V the pair runs close to threshold (vt of sg13_lv_nmos is about 0.5 V
at typical), so the pair and its tail are wide to keep the integration short.

The output latch drives each output directly from the StrongARM. A pmos gated
by the falling latch node pulls its output up, and an nmos driven by a skewed
inverter from the other latch node pulls the opposite output down, so neither
edge waits for the other output. A weak cross-coupled inverter pair holds
``q`` and ``qb`` while the StrongARM is in reset.

Offset trim places binary-weighted cap_cmim loads (unit 1.14 um square) on the
drains of the input pair. Each capacitor has its bottom plate on vss and its
top plate reaches the drain through its own pmos switch (0.3 um a unit). The
pmos passes the reset level, so a selected capacitor is charged to vdd and
loads the drain over the whole integration. A switch that is off leaves its
capacitor floating and can never be forward biased, so code 0 loads neither
side. ``trim[6]`` and ``trim[5:0]`` are decoded in the cell by static NAND
gates into one active-low enable for each side and bit.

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

Results
-------

The slicer testbench loads ``q`` and ``qb`` with one deser4 each. Trip points
are binary searches of one evaluation a run over the codes -63, -32, -31,
-1, 0, 1, 31, 32 and 63, at 0.5 mV resolution.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
   * - clk_q_ps (10 mV, worse edge)
     - 199
     - 240
   * - offset_mv (code 0)
     - -1.5
     - -1.5
   * - trim_pos_mv (code +63)
     - 126.8
     - 145.8
   * - trim_neg_mv (code -63)
     - 127.8
     - 137.3
   * - trim_step_mv
     - 6.75
     - 8.25

The largest step is at the carries between codes 31 and 32 (and -31 and
-32). The slicer testbench takes about 2.5 minutes of CPU at typical.

The offset testbench at typical over 30 mismatch samples gave untrimmed
offsets of 0.4 mV to 11.6 mV and residuals of 0.25 mV to 1.75 mV, with codes
-4 to +3. It takes about 77 s of CPU a sample.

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

The carry step (31 to 32) is still 6.75 mV at typical and 8.25 mV at slow
against 4 mV, while the step from 0 to 1 is under 1 mV. The cause has not
been found. The fast corner and the offset testbench at slow and fast have
not been run.
