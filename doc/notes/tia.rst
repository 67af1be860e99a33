TIA and replica
===============

Design
------

The wire ends in a shunt-feedback TIA instead of a resistor. The tia cell is a CMOS
inverter with an rppd feedback resistor from out to in. The nmos gate sits on in, and the
pmos gate (pg) is taken from in through a divider and a coupling capacitor, so the pull-up
sees the signal with a small DC shift below the input level.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - role
   * - M1 (pmos)
     - 8 units of w = 14 um, ng = 7, l = 0.18 um
     - pull-up, gate on pg
   * - M2 (nmos)
     - 8 units of w = 10 um, ng = 5, l = 0.18 um
     - pull-down, gate on in
   * - R1 (rppd)
     - w = 2 um, l = 1.80 um (268 ohm)
     - feedback
   * - R2, R3 (rppd)
     - w = 0.5 um, l = 72 um and 328 um (about 37 and 170 kohm)
     - divider from in to vss, pg at 0.82 of in
   * - C1 (cap_cmim)
     - 30 um by 120 um (about 5.4 pF)
     - couples in to pg above a few MHz

The self-biased inverter of the first lane drew a current set by vdd - vtn - vtp, which
at ss, 1.14 V and -40 C leaves it barely above threshold (0.40 mA and 76 ohm of input
resistance, review finding L9) and at ff, 1.26 V and 125 C gives 6.6 mA. The divider
holds pg about 100 mV below in. That extra pull-up drive is a fixed fraction of the trip
point, which follows the nmos threshold, so it is largest where the thresholds are
highest. Together with l = 0.18 um it narrows the bias spread over every crossing of
process, supply and temperature from 0.40 to 6.6 mA down to 0.92 to 4.8 mA at 2.43 mA at
typ. The divider passes 0.82 of the signal to pg at low frequency, and C1 against about
0.5 pF on pg (gate and Miller capacitance) passes 0.91 above 10 MHz, so the pull-up keeps
most of its transconductance and the step between the two stays small.

With gm the transconductance of both devices and ro their parallel output resistance, the
input resistance is (Rf + ro)/(1 + gm ro) and the low-frequency transimpedance is exactly
Rf - Rin. The feedback resistor was therefore chosen from the corners where that
difference is tightest: at fast (rppd bcs) Rin must stay below 0.915 Rf - 200 ohm and at
slow (rppd wcs) above 1.09 Rf - 250 ohm, which leaves Rf between 264 and 268 ohm. R1 is
268 ohm, which puts both ends 3 ohm inside the window.

A current into in pulls out below the replica level. The loop has one dominant pole at the
input, and no peaking above 0.1 dB was seen at any crossing.

The tia_replica cell holds two of the same units with the input tied to the output, a
quarter of the tia's width, and the same divider and a quarter of C1, so its level tracks
the tia's quiescent output over corners. The divider current (about 3 uA) flows from the
tia's input through Rf, which puts the tia output about 1 mV above the replica at every
corner. A cap_cmim of 36 um by 36 um (about 1.95 pF) from out to vss holds the reference
against slicer kickback. The replica's output resistance is about 80 ohm, so an assumed
10 fC kick moves the reference by 5 mV and decays with a time constant of 160 ps.

The clock path uses the same tia cell behind clk_buffer, whose input is AC coupled, so the
clock tia's DC level does not reach the squarer. Its output level moves from 611 to
596 mV at typ (577 to 569 mV at slow, 648 to 624 mV at fast), and the transfer from the
driver's source to the tia output at 1 GHz moves from 0.371 to 0.381 at typ (0.296 to
0.300 at slow, 0.432 to 0.444 at fast), so the clock swing grows by 1.3 to 2.8 %. These
figures are from the schematic, the tia bench with a read-out at 1 GHz added, at typ, slow
and fast.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - subcircuit line
   * - tia
     - ``.subckt tia in out vdd vss``
   * - tia_replica
     - ``.subckt tia_replica out vdd vss``

Testbench
---------

benches/tia.sp holds two front ends. The first is the tia on its own supply, driven by a
current source at its input and loaded by both slicers (clock held low, trim code 0) as in
rx_frontend, beside the replica on its own supply with the reference decoupling and both
slicers. It gives bias_ma, replica_ma, offset_mv (the magnitude of the difference between
the quiescent tia and replica outputs), rin_ohm (worst magnitude of the input impedance
from 10 MHz to 1 GHz), zt_ohm (at 1 MHz) and the output swing for a DC input of +1.2 mA
and -1.2 mA. linearity_pct is the larger deviation of the two swings from zt_ohm times
1.2 mA.

The second is the whole rx_frontend behind the channel: a 200 ohm source, the near pad,
4 mm of interposer with both neighbours held low by their own tx_driver and ending in
their own pad and tia, and the far pad. bw_ghz is the -3 dB point of the transfer from the
source to the tia output. noise_out_mv is the output noise of the tia against the replica
(the slicer's input), integrated from 1 MHz to 10 GHz, and noise_in_ua is that figure over
zt_ohm, the input-referred noise current. The bench prints its run time (``rusage
elapsed``), about 5 s at every corner.

Results
-------

Schematic with estimated wire loads. The runs used a copy of signoff/tram_line.toml with
two corners added (below), as ``signoff sim COPY tia --corner CORNER`` for typ, slow and
fast, ``--corner slow --at temp=-40`` (ss, 1.14 V,
-40 C) and ``--corner fast --at temp=125 --at vdd=1.14`` (ff, 1.14 V, 125 C). signoff's
``--at`` sets supply, temperature and deck parameters only, so the crossings of passives
against transistors use two corners of a design configuration: slow_bcs (ss, 1.14 V,
125 C, resistors and capacitors bcs) and fast_wcs (ff, 1.26 V, -40 C, resistors and
capacitors wcs).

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
   * - rin_ohm
     - 41.3
     - 57.6
     - 30.5
     - 58.7
     - 41.5
     - 55.1
     - 32.5
   * - zt_ohm
     - 225.9
     - 235.0
     - 213.6
     - 231.8
     - 203.1
     - 189.4
     - 257.8
   * - bw_ghz (behind the line)
     - 1.79
     - 1.43
     - 2.20
     - 1.78
     - 1.54
     - 1.48
     - 2.08
   * - bias_ma
     - 2.43
     - 1.64
     - 4.07
     - 0.92
     - 3.46
     - 1.64
     - 4.07
   * - replica_ma
     - 0.61
     - 0.41
     - 1.02
     - 0.23
     - 0.87
     - 0.41
     - 1.02
   * - vout_mv
     - 596.0
     - 568.9
     - 624.2
     - 589.3
     - 555.5
     - 568.9
     - 624.2
   * - vrep_mv
     - 595.0
     - 567.9
     - 623.2
     - 588.2
     - 554.6
     - 567.8
     - 623.2
   * - offset_mv
     - 1.00
     - 1.01
     - 1.00
     - 1.12
     - 0.92
     - 1.10
     - 0.94
   * - swing for +1.2 mA (mV)
     - 269.7
     - 279.0
     - 255.3
     - 280.1
     - 239.9
     - 226.8
     - 306.9
   * - swing for -1.2 mA (mV)
     - 264.5
     - 269.8
     - 252.5
     - 265.1
     - 236.7
     - 219.0
     - 303.0
   * - linearity_pct
     - 2.4
     - 4.3
     - 1.5
     - 4.7
     - 2.9
     - 3.7
     - 2.1
   * - noise_out_mv
     - 0.289
     - 0.336
     - 0.248
     - 0.262
     - 0.310
     - 0.315
     - 0.264
   * - noise_in_ua
     - 1.28
     - 1.43
     - 1.16
     - 1.13
     - 1.53
     - 1.66
     - 1.03

At typ the tia draws 2.9 mW (1.46 pJ/b at 2 Gb/s) and the replica 0.73 mW (0.36 pJ/b).

Every crossing
--------------

The same bench at typ, slow, fast, slow_bcs and fast_wcs, each with ``--at temp=-40,125
--at vdd=1.14,1.26`` (20 cases), schematic. The table gives the worst case of each figure.

.. list-table::
   :header-rows: 1

   * - figure
     - lowest
     - highest
   * - rin_ohm
     - 30.5 (fast, 1.26 V, -40 C)
     - 58.7 (slow, 1.14 V, -40 C)
   * - zt_ohm, transistors and passives together
     - 203.1 (fast, 1.14 V, 125 C)
     - 247.2 (slow, 1.26 V, -40 C)
   * - zt_ohm, passives crossed
     - 187.0 (slow_bcs, 1.14 V, -40 C)
     - 257.8 (fast_wcs, 1.26 V, -40 C)
   * - bias_ma
     - 0.92 (slow, 1.14 V, -40 C)
     - 4.84 (fast, 1.26 V, 125 C)
   * - offset_mv
     - 0.85 (fast_wcs, 1.14 V, 125 C)
     - 1.23 (slow_bcs, 1.14 V, -40 C)
   * - bw_ghz
     - 1.43 (slow, 1.14 V, 125 C)
     - 2.20 (fast, 1.26 V, -40 C)
   * - linearity_pct
     - 1.5 (fast, 1.26 V, -40 C)
     - 4.7 (slow, 1.14 V, -40 C)
   * - noise_out_mv
     - 0.246 (slow_bcs, 1.14 V, -40 C)
     - 0.342 (slow, 1.26 V, 125 C)

The input resistance holds 60 ohm and the transimpedance holds 200 to 250 ohm wherever
transistors and passives move together. Where they cross, the transimpedance leaves the
window: 187 to 203 ohm at slow_bcs and 248 to 258 ohm at fast_wcs. Because Zt = Rf - Rin,
meeting both crossed corners needs 1.09 Rin(ss) - 0.915 Rin(ff) of at most about 10 ohm
against rppd's own spread of -8.5 % to +9.3 %, that is an input resistance that stays
within about 4 ohm over every process, supply and temperature. A single inverter stage
biased from the supply does not reach that. A bias that holds gm Rf constant (a
constant-gm reference built on rppd) or a trim of Rf would be needed, and neither is in
this cell.

The bandwidth behind the line is set mostly by the line. The same bench with the front end
replaced by an ideal 40 ohm termination gives 2.11 GHz at typ and 1.76 GHz at slow, and an
ideal 1 ohm termination 2.71 and 2.07 GHz. The 2 GHz budget at slow would therefore need
an input resistance of a few ohm, and the first lane's tia gave 1.74 GHz at typ and
1.42 GHz at slow in the same bench.

Constant-gm bias, tried and not adopted
---------------------------------------

To hold Zt at the crossed corners, Rin must follow Rf. One cell was drawn in which the pull-up
gate stays AC coupled to the input through C1 but takes its dc level through an rhigh of about
300 kohm from a beta-multiplier reference built on rppd inside the cell (MN1 1.6 um, MN2 four
times, RS an rppd of 2.65 kohm, MP1 and MP2 2.24 um, a three-device start-up). M1 and M2 run at
50 times the reference's current density, so gm, and with it Rin, moves with the rppd corner in
the same direction as Rf. The replica used the same reference at a quarter of the current. Three
versions were recorded, each with ``signoff sim signoff/crossed.toml tia --corner
slow_bcs,fast_wcs`` and ``signoff sim signoff/tram_line.toml tia --corner typ,slow,fast``
(schematic), the first two with their change made in the cell's netlist.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - zt_ohm, crossed
     - zt_ohm, together
     - rin_ohm, worst
   * - 1
     - constant-gm reference as above, pg biased from it, Rf the earlier 268 ohm rppd
     - 198.4 (slow_bcs, 1.14 V, 125 C) to 251.1 (fast_wcs, 1.26 V, -40 C)
     - 202.9 to 248.4
     - 52.2
   * - 2
     - as 1, Rf an rppd of w = 2 um, l = 1.67 um and 15 ohm of rsil (w = 2 um, l = 3 um)
     - 200.1 (slow_bcs, 1.14 V, -40 C) to 250.2 (fast_wcs, 1.26 V, 125 C)
     - 203.4 to 247.1
     - 52.3
   * - 3
     - as 2, rppd w = 1.2 um, l = 0.855 um and 24 ohm of rsil (the cell)
     - 201.9 to 248.5
     - 205.4 to 245.4
     - 52.2

The third met the crossed rows with 1.9 and 1.5 ohm to spare, part of it from the rppd's head
resistance, which the kit's corners do not vary. It was not kept, for three reasons.

- The reference's small devices carry their mismatch into the inverter's current. Over 30
  samples at typ the tia-to-replica difference had a sigma of 10.85 mV (-22.1 to 21.2 mV),
  against 1.81 mV for the divider-biased cell, most of the architecture's 15 mV sigma for the
  tia, the replica and the slicer together.
- Below about 100 kHz the pull-up is a current source, and the dc linearity fell to 15 to 28 %.
- Its pull-up gate settles through rhigh and C1 over about 1.6 us, eight times longer than the
  divider's, so any kick at the input decays over most of a training step. A lane at slow on
  this cell (``signoff sim signoff/tram_line.toml lane --corner slow``, schematic) gave 23 errors
  in 127 bits, 60.5 ps of duty error at the slicers and an AMI height ratio of 0.62. That run
  preset the pull-up gates but not the inner node of C1 nor the lines, so it started away from
  the operating point (lane note, "Start from rest"), and the lane was not run again on this
  cell.

The crossed transimpedance rows therefore stay in signoff/pending with the divider-biased
cell's 187.0 and 257.8 ohm and these three attempts.

Bandwidth attempts
------------------

Three more designs aimed at the bandwidth row were recorded on the constant-gm cell, each
with ``signoff sim signoff/tram_line.toml tia --corner typ,slow,fast``, schematic, with the
change made in its netlist. That cell gave 1.65, 1.35 and 1.96 GHz without them.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - bw_ghz, typ, slow, fast
     - rin_ohm, worst
   * - 1
     - feedback zero: R1 split in two halves of w = 2.4 um with a cap_cmim of 15 um by 15 um
       from the middle to vss (a T network)
     - 1.97, 1.60, 2.34
     - 57.9 (slow)
   * - 2
     - 100 ohm in series from in to the gates of M2 and C1, so the input impedance rises
       above the amplifier's pole
     - 1.73, 1.42, 2.02
     - 59.2 (slow)
   * - 3
     - lower input capacitance: l = 0.13 um for M1, M2 and the reference's devices
     - 1.68, 1.38, 2.01
     - 51.5 (slow)

The T network raises Zt and Zin together. With its capacitor at 25 um by 25 um the response
at slow reached only 1.74 GHz, with an input resistance of 75.7 ohm (``signoff sim
signoff/tram_line.toml tia --corner slow --at temp=125 --at vdd=1.14``). The gate resistor
costs more input resistance for less bandwidth, and the shorter devices cut the gate
capacitance by about a quarter for 0.03 GHz. With the ideal terminations above, 2 GHz at slow
is out of reach of a termination that holds 60 ohm to 1 GHz. It would need equalisation after
the tia or a less resistive line, both outside this cell, so the row stays in signoff/pending.

Mismatch
--------

The same bench over 30 mismatch samples at typ (a design configuration with a row on
tia.offset_mv and ``samples = 30``, ``signoff sim ... tia --corner typ --samples 30``,
schematic) gave a sigma of 1.27 mV on the tia output and 1.31 mV on the replica output.
Their difference (tia less replica) has a mean of 1.16 mV and a sigma of 1.81 mV, from
-2.08 to 4.24 mV. The first lane's tia gave about 2.6 mV of sigma and 6.0 mV at worst in the
same kind of run.

Failures met
------------

The first bench computed the linearity from zt_ohm inside the DC sweep. ngspice keeps each
analysis in its own plot, so the AC result was not visible there and the run stopped with an
invalid expression. The value is now carried across in a control variable.

The first shifted design took pg from an nmos source follower on in. Its full gate-source
voltage (about 0.6 V) put pg near 0.15 V, so the pull-up sat in triode with the output near
0.8 V, and the input resistance rose to 66 to 82 ohm at 3 to 7 mA. The shift was cut to a
fraction of in with the divider.

A coupling capacitor of 40 um by 40 um (2.4 pF) divided the signal against the pull-up's
gate and Miller capacitance, and the input resistance at ss, 1.14 V and -40 C came to
60.5 ohm. C1 was enlarged to 5.4 pF (58.8 ohm in the design run), drawn as a
30 um by 120 um plate to fit the 50 um bit pitch. The divider was then moved from 0.825
to 0.82 of in and R1 from 265 to 268 ohm, which share the margins of the input
resistance, the bias and the transimpedance more evenly.
