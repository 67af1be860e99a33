Slicer
======

Design
------

The slicer is a StrongARM latch followed by a NAND set-reset latch. The
latch evaluates while ``clk`` is high and resets both its outputs and the
drains of the input pair while ``clk`` is low. The set-reset latch holds ``q``
for the whole cycle. ``q`` is high when ``inp`` is above ``inn``.

The input pair is nmos (24 um, l = 0.15 um). With the replica level near
0.6 V the pair runs close to threshold (vt of sg13_lv_nmos is about 0.5 V
at typical), so the pair and its tail are wide to keep the integration short.

Offset trim places binary-weighted cap_cmim loads on the drains of the input
pair. Each unit is 1.14 um by 2.28 um and
every capacitor reaches vss through its own nmos switch, gated by its trim bit.
The switches of each side share one sign switch, so ``trim[6]`` selects the
side and ``trim[5:0]`` the magnitude. At code 0 both banks hang on the drains
through their open switches, which keeps code 0 symmetric.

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

A positive code (``trim[6]`` high) loads the ``inp`` side and lowers the trip
point, so ``q`` goes high at a smaller ``inp - inn``.

Results
-------

Measured with ``signoff sim signoff/tram_line.toml slicer --corner typ``. The
outputs are loaded with two deser4 cells (one on ``q`` and one on ``qb``).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
   * - clk_q_ps (10 mV, worse edge)
     - 242
   * - offset_mv (code 0)
     - -20.0
   * - trim_pos_mv (code +63)
     - 79.6
   * - trim_neg_mv (code -63)
     - 98.1
   * - trim_step_mv
     - 42.0

The trim figures above fail, for the reason given at the end of the design
notes. They were taken with 9 decisions a code over the codes -63, -62, -32,
-31, -1, 0, 1, 31, 32, 62 and 63. The slow and fast corners and the offset
testbench were not run.

Design notes
------------

The first cut took the drain reset devices at full size and 0.15 um wide
trim switches on both banks. At typical the decision took about 400 ps for
inputs within a few mV, so the offset search (which reads ``q`` before the
clock falls) converged on the metastable point (-35 mV at code 0). The cause
was the near-threshold input pair charging the drains, which carry the input
pair's junctions and the banks in series with their switch junctions. The
input pair and tail were widened from 8 um to 24 um.

A weaker drain reset (0.15 um) gained about 40 ps but left the drains at
0.48 V and 0.66 V after reset, which is a memory of the last decision. The
drain reset was set back to 0.5 um.

With minimum units (1.14 um square) the trim reached only -50 mV and +49 mV
at typical (LSB step 0.5 mV), short of the required 90 mV. The unit was
doubled to 1.14 um by 2.28 um.

The clock to q delay is set by the output going low. ``qb`` must rise before
``q`` falls, and the losing latch node has dipped to about 0.7 V at that time,
which weakens the nmos stack of the ``q`` gate.

The trim with the switches between the capacitors and vss does not work.
With the doubled unit the typical run gave -20 mV at code 0, -22 mV at code -1
and +22 mV at code +1, so the sign bit alone moves the trip point by 42 mV.
When a drain falls by 1.2 V, the bottom plate of every capacitor whose switch
is open is pulled below vss and the open nmos conducts into its bank node. The
bank whose sign switch is on therefore loads its drain at code 0. The fix is to
place each switch between the drain and the top plate, with the sign and
magnitude switches in series for every bit, so an open capacitor floats and no
switch source can fall below vss. This change has not been made yet.
