Transmit driver and pad ESD
===========================

Design
------

The transmit driver is a CMOS output inverter with an rppd series resistor, fed by a NAND/NOR pre-driver that gives the output PMOS and NMOS their own gates. The same cell drives the data bit and the forwarded clock. A one on din drives the pad high. When oe is low the NAND holds the PMOS gate high and the NOR holds the NMOS gate low, so the pad is high impedance.

The input passes through two inverters (4.5/2.25 um, then 32/16 um) into the NAND and NOR. The NAND has strong parallel pull-ups (76 um each) and a weak series pull-down (20 um), and the NOR has a weak series pull-up (20 um) and strong parallel pull-downs (32 um). Each output device is therefore switched off faster than the other is switched on (break-before-make).

Most of the output resistance is in the rppd (w=4 um, l=2.46 um), because the resistor moves much less over corners than the transistors do. The output pair (PMOS 100 um, NMOS 40 um) adds only 14 to 30 ohm. The rppd alone gives 176.9 ohm at typ and 25 C, 160.7 ohm with bcs models at -40 C and 194.8 ohm with wcs models at 125 C (hand run of the resistor alone, ngspice operating point at 0.5 V). That spread of -9 % to +10 % takes most of the ±15 % window, so the output pair must stay small against it at every crossing of process, temperature and the transmit supply. A wider pair would widen the margin only slowly and costs gate energy on every transition. The rppd carries at most 6.2 mA in the bench (1.26 V, pad held at 0.2 V), which its 4 um width allows.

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
     - data, a one drives the pad high (12.8 fF at typ)
   * - tx_driver
     - oe
     - input
     - output enable, high impedance when low (static)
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

Testbench
---------

The bench is benches/tx_driver.sp. Output resistance is the chord value, (vdd_tx - Vpad)/I when driving high and Vpad/I when driving low, with the pad forced at 0.2, 0.4, 0.6, 0.8 and 1.0 V. The edge is the worse of rise and fall (20 to 80 %) into pad_esd plus 98 fF, with din driven by sg13g2_inv_2 from a 30 ps ramp. Leakage is the largest pad current with oe low, either data state, pad forced from 0 to 1.14 V. Dead time is the smaller of the two gaps between one output gate passing 0.4 V from its off rail and the other reaching 0.4 V from its off rail on the following transition (positive means no overlap). The driver has a supply source of its own, and energy_fj is the energy it draws over one rise and one fall into the pad, the pad's own charge included. cin_ff is the charge into din on its rising edge divided by vdd_tx. The cell's estimated wire loads (25 fF in all) are included. The bench prints its run time (``rusage elapsed``), under 10 s at every corner.

The driver sits on the transmit die's supply, vdd_tx. The locked corners set it to the opposite extreme of the receive supply (1.26 V at slow, 1.14 V at fast), but the transmit die is a separate chiplet, so its supply and temperature are checked at both extremes on every corner. The bench never reads vdd, so ``--at vdd=...`` is refused and the transmit supply is set with ``--at vdd_tx=...``. Resistors and capacitors are also run against the transistors, in the corners slow_bcs (ss, 125 C, vdd_tx 1.26 V, resistors and capacitors bcs) and fast_wcs (ff, -40 C, vdd_tx 1.14 V, resistors and capacitors wcs), because ``--at`` does not reach the model corners of resistors and capacitors.

Results
-------

All figures are from the schematic with its estimated wire loads. The runs used a design copy of signoff/crossed.toml (below) that reads the cell's netlist from a folder of its own, as ``signoff sim COPY tx_driver -j 2 --corner typ,slow,fast,slow_bcs,fast_wcs``.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - slow_bcs
     - fast_wcs
   * - rout_min_ohm
     - 193.6
     - 214.7
     - 176.3
     - 182.3
     - 207.9
   * - rout_max_ohm
     - 198.1
     - 220.6
     - 178.2
     - 188.5
     - 209.4
   * - edge_ps
     - 46.0
     - 52.5
     - 41.1
     - 47.1
     - 46.8
   * - deadtime_ps
     - 9.3
     - 8.7
     - 9.3
     - 8.8
     - 9.3
   * - hiz_leak_ua
     - 0.004
     - 0.044
     - 0.001
     - 0.044
     - 0.001
   * - delay_ps (din to pad, 50 %)
     - 230
     - 263
     - 210
     - 260
     - 213
   * - energy_fj (one rise and one fall)
     - 1522
     - 1647
     - 1411
     - 1648
     - 1410
   * - cin_ff
     - 12.8
     - 12.3
     - 13.3
     - 12.3
     - 13.3

signoff/crossed.toml is a configuration of its own with these five corners and the four driver rows (tx_rout_low, tx_rout_high, tx_edge and tx_break_before_make, with the locked limits), each with ``at = {temp = [-40, 125], vdd_tx = [1.14, 1.26]}``. It keeps the crossed corners out of the lane and the other benches of signoff/tram_line.toml, and CI runs it with every other configuration. It runs each of the corners at -40 and 125 C and at vdd_tx of 1.14 and 1.26 V (20 cases, ``signoff run COPY -j 2``, verdict SIGNOFF PASS). The extremes are below.

.. list-table::
   :header-rows: 1

   * - figure
     - lowest
     - highest
     - limit
   * - rout_min_ohm
     - 174.7 (fast, 1.26 V, -40 C)
     - 
     - at least 170
   * - rout_max_ohm
     - 
     - 224.4 (slow, 1.14 V, 125 C)
     - at most 230
   * - edge_ps
     - 39.2 (fast, 1.26 V, -40 C)
     - 56.6 (slow, 1.14 V, 125 C)
     - at most 60
   * - deadtime_ps
     - 4.9 (fast_wcs, 1.26 V, -40 C)
     - 17.0 (slow_bcs, 1.14 V, -40 C)
     - at least 0
   * - hiz_leak_ua
     - 
     - 1.31 (fast, 1.26 V, 125 C)
     - 

Over all 20 cases the output resistance spans 174.7 to 224.4 ohm (-12.7 % to +12.2 %), so 4.7 ohm of margin is left at the low end and 5.6 ohm at the high end.

Energy and edge
---------------

Against the first sizing, the same bench (a design copy holding the first netlist, same command) gives the figures below at the locked corners.

.. list-table::
   :header-rows: 1

   * - figure
     - first sizing, typ
     - this sizing, typ
     - first sizing, slow
     - this sizing, slow
     - first sizing, fast
     - this sizing, fast
   * - energy_fj
     - 865
     - 1522
     - 940
     - 1647
     - 798
     - 1411
   * - cin_ff
     - 8.5
     - 12.8
     - 8.2
     - 12.3
     - 8.9
     - 13.3
   * - edge_ps
     - 49.9
     - 46.0
     - 57.9
     - 52.5
     - 44.6
     - 41.1
   * - delay_ps
     - 208
     - 230
     - 238
     - 263
     - 189
     - 210

PRBS7 switches 64 times in 127 bits, so the data driver spends about a quarter of energy_fj on each bit. The lane's energy row also carries one sixteenth of the clock driver, which completes one cycle every two bits. The larger output pair and pre-driver therefore add about 0.17 pJ/b for the data bit and 0.02 pJ/b for the clock share at typ, about 0.19 pJ/b in all. In the lane the wire replaces the pad load, which changes the load's share but not the driver's own. The extra delay is the same on the data and the clock driver, so it adds no skew.

Design failures
---------------

A crossed run of this bench with ``--at vdd=1.14`` stopped before simulating, because the deck reads only vdd_tx. The transmit supply is set with ``--at vdd_tx=...`` instead.

The first cut sized the NAND with 8 um pull-ups and 16 um series pull-downs and the NOR the other way round. The typ run gave a dead time of -66 ps, since the PMOS gate fell before the NMOS gate had released. The NAND pull-ups were raised to 30 um and its pull-downs cut to 10 um, and the NOR was mirrored (10 um pull-ups, 16 um pull-downs), which gave +4.8 ps at typ before wire loads with the edge still under 60 ps.

The first sizing (rppd l=2.15 um, output PMOS 52 um and NMOS 20 um) met every row at the locked corners but missed at the other transmit supply extreme. At ss, vdd_tx 1.14 V and 125 C it gave 249.1 ohm against 230 and a 64.5 ps edge against 60, and at ff, vdd_tx 1.26 V and -40 C it gave 169.95 ohm against 170 (``signoff run COPY -j 2`` of the crossed configuration on the first netlist). The output pair then carried 27 to 77 ohm of the total and moved by a factor of almost three between those corners, on top of the rppd's own spread. The rppd was lengthened to 2.46 um and the output pair widened to 100 and 40 um, so the pair carries only 14 to 30 ohm. The NAND and NOR were doubled and the input buffers widened to 4.5/2.25 and 32/16 um to keep the edge. With the NAND pull-ups only doubled (60 um), a hand run of the bench at ff, -40 C, bcs and vdd_tx 1.26 V gave 2.0 ps of dead time, so they were widened to 76 um, which turns the PMOS off earlier at no cost in edge.
