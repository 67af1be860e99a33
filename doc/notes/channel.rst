Interposer channel
==================

Model
-----

spice/interposer.spice holds the subcircuit below. It models three coupled 4 mm lines, with the victim v between the neighbours a and b. Ports ending in 1 are the transmit end and ports ending in 2 the receive end.

::

   .subckt interposer a1 v1 b1 a2 v2 b2 vss params: r_per_mm=70 l_per_mm=0.5n
   + lm_per_mm=0.15n c_per_mm=100f cc_per_mm=50f length=4 cpad=98f

Each line is a ladder of 20 pi sections. A section contains the series resistance and self inductance of each line, a K element of lm_per_mm/l_per_mm (0.3) between each neighbour and the victim, and half of the section's ground and coupling capacitance at each end. The outer lines a and b have no mutual inductance or capacitance to each other. Skin and dielectric loss are left out.

The series resistors use a resistor model with tnom=25 and tc1=3.9e-3, because the kit runs ngspice with tnom at 27 C and the copper figure is given at 25 C. The line resistance is 280 ohm at 25 C, 389 ohm at 125 C and 209 ohm at -40 C.

Each of the six ends carries cpad to vss. The default of 98 fF makes 150 fF together with pad_esd at mid-rail (51.8 fF at 25 C). pad_esd is placed by the level above, not inside the subcircuit.

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning
   * - r_per_mm
     - 70
     - series resistance (ohm/mm at 25 C)
   * - l_per_mm
     - 0.5n
     - self inductance (H/mm)
   * - lm_per_mm
     - 0.15n
     - mutual inductance to each neighbour (H/mm)
   * - c_per_mm
     - 100f
     - capacitance to vss (F/mm)
   * - cc_per_mm
     - 50f
     - capacitance to each neighbour (F/mm)
   * - length
     - 4
     - length (mm)
   * - cpad
     - 98f
     - pad capacitance at each end, beside pad_esd

Testbench
---------

benches/channel.sp drives the victim from 50 ohm at mid-rail into the far pad alone (pad_esd plus cpad). Both neighbours are held low by their own tx_driver at the transmit end and end in pad_esd and the tia cell at the receive end, which is the termination of the lane. loss_db is the transfer at 1 GHz relative to the transfer at 1 MHz. loss_tia_db is the same with the victim ending in the tia cell, for information only.

coupling_pct compares the victim's capacitance at 1 MHz with cpad=0 and no pad_esd, once with both neighbours grounded and once with both driven in phase with the victim. The bench also writes channel_loss.txt (both transfers in dB relative to dc) for scripts/plot_channel.py, which draws doc/plots/channel_loss.png.

Results
-------

Channel model with the schematic pads and tia. The runs used a copy of
signoff/tram_line.toml with two corners added (below), as ``signoff sim COPY channel
--corner CORNER`` for typ, slow and fast, ``--corner slow --at temp=-40`` (ss,
1.14 V, -40 C) and ``--corner fast --at temp=125 --at vdd=1.14`` (ff, 1.14 V, 125 C). The
crossings of passives against transistors use two corners of a design configuration,
slow_bcs (ss, 1.14 V, 125 C, resistors and capacitors bcs) and fast_wcs (ff, 1.26 V,
-40 C, resistors and capacitors wcs), because signoff's ``--at`` does not reach the model
corners of resistors and capacitors. The bench prints its run time (``rusage elapsed``),
under 2 s at every corner.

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
   * - loss_db
     - 3.34
     - 4.79
     - 2.38
     - 2.40
     - 4.78
     - 4.79
     - 2.38
   * - loss_tia_db
     - 0.58
     - 0.85
     - 0.42
     - 0.51
     - 0.83
     - 0.88
     - 0.44
   * - coupling_pct
     - 50.0
     - 50.0
     - 50.0
     - 50.0
     - 50.0
     - 50.0
     - 50.0
   * - line_cap_ff (neighbours grounded, no pads)
     - 800
     - 800
     - 800
     - 800
     - 800
     - 800
     - 800

The line's loss follows the copper temperature alone, because the kit's corners do not
reach the interposer model. The pads move it by about 0.02 dB. loss_tia_db uses the tia of the
second design (the divider-shifted inverter), whose input resistance is higher than the
first lane's at typ (41 against 36 ohm), so it reads 0.58 dB at typ against 0.45 dB before.
The channel_loss row is judged at typ only.

The loss depends on the neighbour termination. A hand run at typ with the victim from 50 ohm into the far pad gave 3.24 dB with both neighbours grounded at both ends, 3.33 dB with 200 ohm at their transmit ends and 50 ohm at their receive ends, and 2.85 dB with the neighbours open. The plan's figure of 3.17 dB sits between the grounded and open cases.

The ladder is converged. The same hand run with 40 sections gave 3.236 dB against 3.237 dB with 20, a difference of 0.001 dB at 1 GHz.

Design failures
---------------

The first copy of the line wrote each resistor as ``r n1 n2 {rs} copper``. A hand run without the kit libraries rejected it (unknown parameter copper), so the resistors now name the model first and the value as r={rs}, which ngspice reads in both cases.

The first coupling run printed -587 % because the grounded instance had its victim and neighbour ports swapped, so the probe drove a neighbour whose far end was grounded. The port order was corrected and the figure is now 50 %.
