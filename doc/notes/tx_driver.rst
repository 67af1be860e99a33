Transmit driver and pad ESD
===========================

Design
------

The transmit driver is a CMOS output inverter with an rppd series resistor, fed by a NAND/NOR pre-driver that gives the output PMOS and NMOS their own gates. The same cell drives the data bit and the forwarded clock. A one on din drives the pad high. When oe is low the NAND holds the PMOS gate high and the NOR holds the NMOS gate low, so the pad is high impedance.

The input passes through two inverters (3/1.5 um, then 16/8 um) so that din presents about 5 fF to the kit inverter that drives it. The NAND has strong parallel pull-ups (30 um each) and a weak series pull-down (10 um), and the NOR has a weak series pull-up (10 um) and strong parallel pull-downs (16 um). Each output device is therefore switched off faster than the other is switched on (break-before-make).

The output resistance is shared between the rppd (w=4 um, l=2.15 um, 157 ohm at typ and 25 C) and the output pair (PMOS 52 um, NMOS 20 um, 35 to 45 ohm each over the swing). The rppd carries the larger share because it moves less over corners and is linear over the swing. Because the transmit die gets the opposite supply extreme at each corner (1.26 V at slow, 1.14 V at fast), the slow MOS corner sees the higher gate drive, which keeps the spread inside the limit.

pad_esd contains the kit's diodevdd_2kv and diodevss_2kv. Its capacitance at mid-rail (0.6 V, 1.2 V supply) is 51.8 fF at 25 C, 49.4 fF at -40 C and 54.2 fF at 125 C (AC at 100 MHz, typ models). The remaining 98 fF of the 150 fF pad is in the channel netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - cell
     - port
     - direction
     - function
   * - tx_driver
     - din
     - input
     - data, a one drives the pad high (about 5 fF)
   * - tx_driver
     - oe
     - input
     - output enable, high impedance when low
   * - tx_driver
     - pad
     - inout
     - output through the rppd
   * - tx_driver
     - vdd, vss
     - supply
     - transmit die supply (vdd_tx in the lane)
   * - pad_esd
     - pad, vdd, vss
     - inout
     - pad and the supplies of the die it sits on

Results
-------

Testbench benches/tx_driver.sp. Output resistance is the chord value, (vdd_tx - Vpad)/I when driving high and Vpad/I when driving low, with the pad forced at 0.2, 0.4, 0.6, 0.8 and 1.0 V. The edge is the worse of rise and fall (20 to 80 %) into pad_esd plus 98 fF, with din driven by sg13g2_inv_2 from a 30 ps ramp. Leakage is the largest pad current with oe low, either data state, pad forced from 0 to 1.14 V. The cell's estimated wire loads (15 fF in all) are included. Dead time is the smaller of the two gaps between one output gate passing 0.4 V from its off rail and the other reaching 0.4 V from its off rail on the following transition (positive means no overlap). The bench prints its run time (``rusage elapsed``), under 10 s at every corner.

The driver sits on the transmit die's supply, vdd_tx, which the locked corners set to the opposite extreme of the receive supply (1.26 V at slow, 1.14 V at fast). The runs below are from the schematic, on a copy of signoff/tram_line.toml with two corners added (below), as ``signoff sim COPY tx_driver --corner CORNER`` for typ, slow and fast, ``--corner slow --at temp=-40`` and ``--corner fast --at temp=125``. The bench never reads vdd, so ``--at vdd=1.14`` is refused and the fast corner keeps its own vdd_tx of 1.14 V. slow_bcs (ss, 125 C, resistors and capacitors bcs) and fast_wcs (ff, -40 C, resistors and capacitors wcs) are corners of a design configuration, because ``--at`` does not reach the model corners of resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - slow, -40 C
     - fast, 125 C
     - slow_bcs
     - fast_wcs
   * - rout_min_ohm
     - 190.8
     - 212.8
     - 173.1
     - 200.2
     - 178.9
     - 184.6
     - 200.7
   * - rout_max_ohm
     - 202.1
     - 228.0
     - 185.1
     - 215.6
     - 200.7
     - 204.3
     - 210.2
   * - edge_ps
     - 49.9
     - 57.9
     - 44.6
     - 50.6
     - 50.4
     - 54.0
     - 48.9
   * - hiz_leak_ua
     - 0.002
     - 0.023
     - 0.001
     - 0.00001
     - 0.624
     - 0.023
     - 0.001
   * - deadtime_ps
     - 6.3
     - 5.1
     - 6.7
     - 5.8
     - 7.4
     - 5.1
     - 6.6
   * - delay_ps (din to pad, 50 %)
     - 208
     - 238
     - 189
     - 218
     - 196
     - 235
     - 192

Over these corners the output resistance spans 173 to 228 ohm, which is -13.4 % to +14.0 % of 200 ohm. The margin is thin at both ends because the rppd alone moves by about ±9 % between the wcs and bcs corners.

Transmit supply at both extremes
--------------------------------

The transmit die's supply and process are independent of the receive die's, so the same bench was also run with both values of vdd_tx at every corner: typ, slow, fast, slow_bcs and fast_wcs, each with ``--at temp=-40,125 --at vdd_tx=1.14,1.26`` (20 cases, schematic). The worst cases are below.

.. list-table::
   :header-rows: 1

   * - figure
     - lowest
     - highest
     - limit
   * - rout_min_ohm
     - 170.0 (fast, 1.26 V, -40 C)
     - 
     - at least 170
   * - rout_max_ohm
     - 
     - 249.1 (slow, 1.14 V, 125 C)
     - at most 230
   * - edge_ps
     - 41.0 (fast, 1.26 V, -40 C)
     - 64.5 (slow, 1.14 V, 125 C)
     - at most 60
   * - deadtime_ps
     - 2.6 (fast and fast_wcs, 1.26 V, -40 C)
     - 13.7 (slow_bcs, 1.14 V, -40 C)
     - at least 0
   * - delay_ps
     - 156 (fast, 1.26 V, -40 C)
     - 286 (slow, 1.14 V, 125 C)
     -

Where the transmit die is slow and on its low supply the driver misses its budget: at ss, 1.14 V and 125 C the output resistance reaches 249 ohm (231 ohm with bcs resistors) and the edge 64.5 ps. At ff, 1.26 V and -40 C the lowest output resistance is 169.95 ohm, on the limit. The rppd gives about 145 ohm at the first of these crossings and 170 ohm at the second, so the output pair's part roughly doubles, from about 30 to between 50 and 75 ohm over the swing. Holding ±15 % there needs a wider output pair with a larger share in the rppd, which is a change to the cell.

Design failures
---------------

A crossed run of this bench with ``--at vdd=1.14`` stopped before simulating, because the deck reads only vdd_tx. The transmit supply is set with ``--at vdd_tx=...`` instead.

The first cut sized the NAND with 8 um pull-ups and 16 um series pull-downs and the NOR the other way round. The typ run gave a dead time of -66 ps, since the PMOS gate fell before the NMOS gate had released. The NAND pull-ups were raised to 30 um and its pull-downs cut to 10 um, and the NOR was mirrored (10 um pull-ups, 16 um pull-downs), which gave +4.8 ps at typ before wire loads with the edge still under 60 ps.
