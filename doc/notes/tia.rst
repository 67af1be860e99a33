TIA and replica
===============

Design
------

The wire ends in a shunt-feedback TIA instead of a resistor. The tia cell is a CMOS
inverter with a feedback resistor from out to in. The nmos gate sits on in. The pmos gate
(pg) is coupled to in by C1 above about 100 kHz and takes its dc level through RB from a
constant-gm reference inside the cell, so at signal frequencies the cell is an inverter,
while its quiescent current is set by the reference.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - role
   * - M1 (pmos)
     - 8 units of w = 14 um, ng = 7, l = 0.18 um
     - pull-up, gate on pg, 50 times MP2
   * - M2 (nmos)
     - 8 units of w = 10 um, ng = 5, l = 0.18 um
     - pull-down, gate on in, 50 times MN1
   * - R1 (rppd)
     - w = 1.2 um, l = 0.855 um (243 ohm)
     - feedback
   * - R4 (rsil)
     - w = 2 um, l = 5.6 um (24 ohm)
     - feedback, in series with R1
   * - C1 (cap_cmim)
     - 30 um by 120 um (about 5.4 pF)
     - couples in to pg
   * - RB (rhigh)
     - w = 0.5 um, l = 100 um (about 300 kohm)
     - dc level of pg from y
   * - MP1, MP2 (pmos)
     - w = 2.24 um, l = 0.18 um
     - mirror of the reference, MP2 diode on y
   * - MN1 (nmos)
     - w = 1.6 um, l = 0.18 um
     - reference, diode on x
   * - MN2 (nmos)
     - w = 6.4 um, l = 0.18 um
     - reference, four times MN1, source on RS
   * - RS (rppd)
     - w = 1 um, l = 10 um (2.65 kohm)
     - reference resistor
   * - MS1, MS2, MS3
     - nmos 0.5/0.18 um, pmos 0.3/10 um, nmos 2/0.18 um
     - start-up

With gm the transconductance of both devices and ro their parallel output resistance, the
input resistance is (Rf + ro)/(1 + gm ro) and the low-frequency transimpedance is exactly
Rf - Rin. rppd moves by -10 to +10 % of its sheet resistance against the transistors, so a
bias that ignores the resistors cannot hold Zt in its 200 to 250 ohm window where the two
are crossed. MN1, MN2, MP1, MP2 and RS form a beta multiplier, which sets the transconductance
of MN1 near 1/RS. M2 carries 50 times the current of
MN1 at the same density and the same gate and drain voltage (both are diodes at dc), so the
tia's transconductance follows RS, and Rin follows the rppd corner in the same direction as
Rf. Zt then moves with the resistor corner alone, by about 9 % each way around 224 ohm at
typ, which fits the window.

What remains is temperature and the reference's own drift with the transistors. From -40
to 125 C Rin still rises by 5 to 7 ohm at one corner. R1 is short and wide, so that 58 of
its 243 ohm are head resistance, which the kit's corners do not move. That cuts the process
spread of R1 from about 8.7 % to 7.6 % each way. Note that this relies on the kit's model
of the heads, which keeps their resistance at every corner, and their temperature
coefficient (-950 ppm/K) brings R1 down by about 4 ohm from -40 to 125 C. R4 is rsil, whose
3100 ppm/K raises Rf by about 12 ohm over the same range and so covers both. ss against ff
and 1.14 against 1.26 V still move Rin by about 7 ohm at one resistor corner, and that sets
the margins of 1.9 and 1.5 ohm left at the crossed corners.

Below the corner of RB and C1 (about 100 kHz) the pull-up is a current source, so the dc
transimpedance is lower than at 1 MHz and the dc swings for ±1.2 mA are lower and unequal
(linearity_pct, below). PRBS7 at 2 Gb/s has no content between dc and 15.7 MHz. For 10 ns steps
of ±1.2 mA the swings are within 0.7 to 4.8 % of zt_ohm times 1.2 mA (linearity_ac_pct),
against 1.0 to 2.7 % for the earlier cell in the same bench.

MS2 is a long, weak pmos that holds st high while MN1 is off, so MS1 pushes current from y
into x and starts the reference. Once x is up, MS3 pulls st low and MS1 is off.

The tia_replica cell holds two of the same units with the input tied to the output, a
quarter of the tia's width, the same reference and RB, and a quarter of C1. Its pull-up
mirrors MP2 by 12.5, so the replica draws a quarter of the tia's inverter current at the
same density, and its level tracks the tia's quiescent output. No dc current flows into the
tia's input, so with nominal devices the two outputs agree within 0.12 mV at every
crossing. Mismatch is another matter, because each cell has its own reference (below). A
cap_cmim of 36 um by 36 um (about 1.95 pF) from out to vss holds the reference against
slicer kickback, so an assumed 10 fC kick moves it by 5 mV.

From rest (the lane and the model's data-path run start with uic) the pull-up gate keeps
the level that C1 took during the first nanoseconds for the whole run, because RB and C1
settle over 1.6 us. At slow the tia then runs below its settled current through the lane,
as the divider of the earlier design did. The lane below is run that way.

The clock path uses the same tia behind clk_buffer, whose input is AC coupled, so the clock
tia's DC level does not reach the squarer.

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
1.2 mA. A transient from rest then drives +1.2 mA for 10 ns and -1.2 mA for the next 10 ns,
and linearity_ac_pct is the larger deviation of the two settled swings (averaged over the
last 4 ns of each step) from the same product.

The second is the whole rx_frontend behind the channel: a 200 ohm source, the near pad,
4 mm of interposer with both neighbours held low by their own tx_driver and ending in
their own pad and tia, and the far pad. bw_ghz is the -3 dB point of the transfer from the
source to the tia output. noise_out_mv is the output noise of the tia against the replica
(the slicer's input), integrated from 1 MHz to 10 GHz, and noise_in_ua is that figure over
zt_ohm, the input-referred noise current. The bench took 6.8 s of CPU at typ (ngspice on the
run folder's deck of the results below).

Results
-------

Schematic with estimated wire loads, from ``signoff sim signoff/tram_line.toml tia --corner
typ,slow,fast`` (typ, slow, fast and the columns at -40 C and 125 C, which are among the
row's extremes) and ``signoff sim signoff/crossed.toml tia --corner slow_bcs,fast_wcs``.
slow_bcs is ss, 1.14 V, 125 C with resistors and capacitors bcs, and fast_wcs is ff,
1.26 V, -40 C with resistors and capacitors wcs.

.. list-table::
   :header-rows: 1

At typ the tia draws 2.9 mW (1.44 pJ/b at 2 Gb/s) and the replica 0.80 mW (0.40 pJ/b), each
with its reference.

Every crossing
--------------

The same two commands give typ, slow, fast, slow_bcs and fast_wcs, each at -40 and 125 C
and 1.14 and 1.26 V (20 cases), schematic. The table gives the worst case of each figure.

.. list-table::
   :header-rows: 1

   * - figure
     - lowest
     - highest
   * - rin_ohm
     - 34.9 (fast, 1.26 V, -40 C)
     - 52.2 (slow, 1.14 V, 125 C)
   * - zt_ohm, transistors and passives together
     - 205.4 (fast, 1.14 V, -40 C)
     - 245.4 (slow, 1.26 V, 125 C)
   * - zt_ohm, passives crossed
     - 201.9 (slow_bcs, 1.14 V, 125 C)
     - 248.5 (fast_wcs, 1.26 V, 125 C)
   * - bias_ma
     - 1.68 (slow, 1.14 V, -40 C)
     - 3.62 (fast, 1.26 V, 125 C)
   * - offset_mv
     - 0.01 (slow_bcs, 1.14 V, -40 C)
     - 0.11 (fast_wcs, 1.26 V, 125 C)
   * - bw_ghz
     - 1.35 (fast_wcs, 1.14 V, 125 C)
     - 1.99 (slow_bcs, 1.26 V, -40 C)
   * - linearity_pct
     - 15.0 (fast, 1.26 V, -40 C)
     - 27.6 (slow, 1.14 V, -40 C)
   * - linearity_ac_pct
     - 0.7 (fast, 1.26 V, -40 C)
     - 4.8 (slow_bcs, 1.14 V, 125 C)
   * - noise_out_mv
     - 0.247 (fast, 1.14 V, -40 C)
     - 0.340 (slow, 1.26 V, 125 C)

The input resistance holds 60 ohm and the transimpedance holds 200 to 250 ohm at every
crossing, the crossed corners included.

Crossed corners
---------------

The earlier cell (a self-biased inverter whose pg was 0.82 of in through an rppd divider,
Rf a single rppd of 268 ohm) gave 187.0 ohm at slow_bcs, 1.14 V, -40 C and 257.8 ohm at
fast_wcs, 1.26 V, -40 C (``signoff sim signoff/crossed.toml tia --corner slow_bcs,fast_wcs``,
schematic). Its Rin ran from 56.8 to 32.5 ohm between those two corners,
against Rf, so the two errors added. Three designs were recorded, each with the two commands
of the results above, schematic, the first two with their change made in the cell's netlist.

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

In the first attempt Rin no longer moved against Rf between the crossed corners (40.6 ohm at
slow_bcs and 39.9 ohm at fast_wcs, both at -40 C and their own supply), but it still rose by
5 to 6 ohm from -40 to 125 C. The rsil of the second flattened that, and left
the spread of the resistor corner itself. The third gave part of Rf to head resistance. The
typ bias is 2.39 mA in all three.

Bandwidth
---------

The bandwidth behind the line is set mostly by the line. The bench with the front end
replaced by an ideal 40 ohm termination gave 2.11 GHz at typ and 1.76 GHz at slow, and an
ideal 1 ohm termination 2.71 and 2.07 GHz. At slow a termination that holds 60 ohm to 1 GHz
therefore needs peaking to reach 2 GHz. The cell gives 1.65 GHz at typ, 1.35 at slow and
1.96 at fast, against 1.66, 1.32 and 2.05 GHz for the earlier cell, which drew 4.07 mA at
fast against 2.73 mA now, so fast no longer reaches 2 GHz either. Three designs were recorded on the cell, each with ``signoff sim
signoff/tram_line.toml tia --corner typ,slow,fast``, schematic, with the change made in its
netlist.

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
at slow goes little further, to 1.74 GHz with rin_ohm at 75.7 ohm (``signoff sim
signoff/tram_line.toml tia --corner slow --at temp=125 --at vdd=1.14``). The gate resistor
costs more input resistance for less bandwidth, and the shorter devices cut the gate
capacitance by about a quarter for 0.03 GHz. The 2 GHz budget at slow is therefore out of
reach of the tia alone: it would need equalisation after the tia or a shorter or less
resistive line, both outside this cell. None of the three is in the cell.

Lane and offset
---------------

``signoff sim signoff/tram_line.toml lane --corner slow`` on the cell (schematic) gave 0 errors
in 127 compared bits, an eye of 318.1 mV and 0.958 UI at the TIA output, 2.52 pJ/b,
a sampling point 0.9 ps from the eye centre and model ratios of 0.992 and 1.008 (statistical)
and 0.967 and 1.007 (AMI). The model in the same run gave 315.5 mV and 0.966 UI, a margin of
0.750 UI and no unresolved trim code. ``signoff sim signoff/tram_line.toml offset --corner slow
--samples 4`` gave a residual offset of 1.75 to 3.75 mV after trim and 1 to 5 mV before,
and ``--corner typ --samples 8`` gave 0.75 to 3.25 mV after trim and 1 to 25.5 mV before
(sample 7, the sample with the largest tia-to-replica difference in the mismatch run below).
The earlier cell gave at most 15 mV before trim over 30 samples at each corner.

Mismatch
--------

The same bench over 30 mismatch samples at typ (a design configuration with a row on
tia.offset_mv and ``samples = 30``, ``signoff sim ... tia --corner typ --samples 30``,
schematic) gave a sigma of 8.64 mV on the tia output and 7.25 mV on the replica output.
Their difference (tia less replica) has a mean of -4.46 mV and a sigma of 10.85 mV, from
-22.13 to 21.19 mV. The earlier cell gave 1.81 mV of sigma and 4.24 mV at worst in the same
kind of run. Each cell now sets its current from its own reference, whose small devices
(MN1 of 1.6 um, MP1 and MP2 of 2.24 um) carry the mismatch into the inverter's current, and
the quiescent output moves by that current error over the transconductance of M2. This takes
most of the architecture's 15 mV sigma for the TIA-to-replica and slicer offsets together
and is left to the slicers' trim. The offset bench above trimmed every sample it ran to
3.75 mV or less.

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

With the reference in place the dc sweep showed the swing for -1.2 mA 15 to 28 % short of
zt_ohm times 1.2 mA. The cause is the pull-up, which is a current source below 100 kHz, so
the swing at signal frequencies was added to the bench. A first check with a 50 MHz square
that began at -1.2 mA put the operating point there, and C1 kept that charge through the
run, so the two swings differed widely. The steps of linearity_ac_pct now start from rest at
zero current.

That transient first ran with trapezoidal integration, and in some mismatch samples (and with
the T network of 25 um by 25 um) ngspice held it at steps of about 2 ps for many minutes. The
bench switches to Gear integration before the transient.
