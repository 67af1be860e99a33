TIA and replica
===============

Design
------

The wire ends in a shunt-feedback TIA instead of a resistor. The tia cell is one
self-biased CMOS inverter with an rppd feedback resistor from out to in. Both
devices use l = 0.13 um and a unit of 2 um fingers (n: w = 8 um, ng = 4; p:
w = 16 um, ng = 8). The tia carries twelve units. The p to n width ratio of 2 puts
the trip point near mid-rail. The feedback resistor is rppd, 2 um wide and 1.7 um
long (256 ohm).

With gm the sum of both devices' transconductance and A = gm ro the inverter's own
gain, the input resistance is (Rf + ro)/(1 + A) and the transimpedance is
-(gm Rf - 1)/(gm + 1/ro). The self-biased inverter at l = 0.13 um reaches A of about
17, so one stage holds the input resistance below 60 ohm at slow with 1.5 mA. No
second gain stage is needed.

A current into in pulls out below the replica level. The loop has one dominant pole
at the input, and no peaking was seen at any corner.

The tia_replica cell holds three of the same units with the input tied to the
output, a quarter of the tia's width, so its level tracks the tia's quiescent
output over corners. A cap_cmim of 36 um by 36 um (about 1.95 pF) from out to vss
holds the reference against slicer kickback. The replica's output resistance is
about 83 ohm, so an assumed 10 fC kick moves the reference by 5 mV and decays with
a time constant of 160 ps, which leaves under 5 % of the step at the next sampling
edge one UI later. A larger capacitor would slow the recovery from supply steps for
little gain.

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

benches/tia.sp holds three instances on separate supplies. The first is driven by
an AC voltage source through a 280 ohm resistor and a 150 fF far pad, which stands
in for the channel because no channel subcircuit existed when the bench was
written. Its transimpedance is the output over the source voltage divided by
280 ohm, and bw_ghz is its -3 dB point. The second is driven by a current source
and gives rin_ohm (worst magnitude of the input impedance from 10 MHz to 1 GHz),
zt_ohm (at 1 MHz) and the output swing for a DC input of +1.2 mA and -1.2 mA. The
linearity error is the larger deviation of the two swings from zt_ohm times
1.2 mA. The tia outputs are loaded with 15 fF for the slicer's input (a capacitor
stand-in, because no slicer cell was netlisted) and 10 fF of wire. The replica
carries both slicers' inputs (30 fF) and 20 fF of wire. offset_mv is the
magnitude of the difference between the quiescent tia and replica outputs.

Results
-------

Schematic with estimated wire loads, run by
``signoff sim signoff/tram_line.toml tia --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - rin_ohm
     - 35.7
     - 49.2
     - 26.2
   * - zt_ohm
     - 218.9
     - 229.4
     - 206.9
   * - bw_ghz (280 ohm and 150 fF source)
     - 4.63
     - 4.27
     - 4.92
   * - bias_ma
     - 2.25
     - 1.47
     - 4.07
   * - replica_ma
     - 0.56
     - 0.37
     - 1.02
   * - vout_mv
     - 610.8
     - 576.7
     - 647.8
   * - vrep_mv
     - 610.8
     - 576.7
     - 647.8
   * - offset_mv
     - 0.0
     - 0.0
     - 0.0
   * - swing for +1.2 mA (mV)
     - 262.5
     - 274.3
     - 248.0
   * - swing for -1.2 mA (mV)
     - 260.8
     - 272.8
     - 246.9
   * - linearity error (%)
     - 0.74
     - 0.92
     - 0.55

At typ the tia draws 2.7 mW (1.35 pJ/b at 2 Gb/s) and the replica 0.67 mW
(0.34 pJ/b).

A mismatch run of 30 samples at typ (``--samples 30``) gave a sigma of 1.3 mV on
the tia output and 2.3 mV on the replica output, so about 2.6 mV on their
difference. The largest offset of the 30 samples was 6.0 mV.

Bandwidth with the whole line
-----------------------------

A hand run outside signoff placed the tia behind a 20-section ladder of the 4 mm
line (70 ohm/mm at 25 C, scaled by 1.39 at slow, 0.5 nH/mm, 200 fF/mm with the
neighbours taken as ground), 150 fF pads at both ends and a 200 ohm driver. The
transfer from the driver's source to the tia output then has its -3 dB point at
1.96 GHz at typ, 1.63 GHz at slow and 2.24 GHz at fast, with 0.92 dB of loss at
1 GHz at typ. The same line into an ideal 35 ohm termination reaches 2.38 GHz at
typ, so the line sets most of this limit. The 2 GHz target is met against the
lumped source above, and it is not met at typ or slow against the full line.

The input admittance of the tia, taken as its imaginary part over omega at 1 GHz,
gives 245 fF at typ, 148 fF at slow and 430 fF at fast. The input impedance rises
with frequency, so this figure mixes the gate capacitance with that inductive
part and is only a guide for the receiver's C_comp.

Failures met
------------

The first bench computed the linearity from zt_ohm inside the DC sweep. ngspice
keeps each analysis in its own plot, so the AC result was not visible there and the
run stopped with an invalid expression. The value is now carried across in a
control variable.
