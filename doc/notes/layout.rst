Receive front end layout
========================

Floorplan
---------

rx_frontend is drawn by one Magic Tcl script, layout/rx_frontend.tcl, which places the
kit's own device generators (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim) and draws every
wire with box and paint. ``make layout`` runs it in batch and writes
build/layout/rx_frontend.gds. ``make cells`` writes the LVS schematic
build/cells/rx_frontend.spice, which holds the tia, tia_replica and slicer subcircuits
without wire loads, followed by spice/rx_frontend.spice.

The tia and the replica share one row of twelve inverter units at a 5 um pitch, all in the
same orientation. Each unit is one pmos (w = 14 um in 7 fingers, l = 0.18 um) above one
nmos (w = 10 um in 5 fingers). The order is dummy, four tia, two replica, four tia, dummy,
so the centroids of the tia and of the replica both fall on the middle of the row. The
dummies have gate, drain and source on their own rail and are dropped by LVS. A p+ tap
row under the nmos and an n+ tap row in one nwell over the pmos carry vss and vdd, with a
metal1 strap into the metal2 rail in every gap between units.

Each group of units (left tia, replica, right tia) has its own metal2 gate and output
buses. Metal3 risers leave the row at mirrored places on both sides of the replica and
land on metal4 trunks just above it, in the order in, tia_out, pg, vss, ref and the
replica's pg. The vss trunk runs on between tia_out and ref as far as both slicers, as a
shield. The two bias dividers sit side by side above the trunks, the tia's on the
left and the replica's on the right, each as four 18 um and sixteen 20.5 um rppd segments
of 0.5 um width in series (72 um and 328 um), drawn by the generator with bar 0 and
joined head to head on metal1. LVS merges the segments in series. The tia's 2 um by
1.8 um feedback resistor sits at the left end of the trunks.

The cap_cmim plates take the metal5 and TopMetal1 layers above the devices. The tia's
30 um by 120 um coupling capacitor is turned on its side and covers the dividers and the
feedback resistor. The replica's 36 um by 36 um decoupling and the 20 um by 20 um
reference decoupling have vss as their bottom plate and lie over the tia units, so the
bottom plate screens the reference from the tia's nets. The replica's 30 um by 30 um
coupling capacitor, whose bottom plate is ref, lies over the left dummy and beside the
row. Bottom plates reach the trunks through metal5 tabs, top plates through TopMetal1
tabs and a TopVia1 onto a metal5 island.

The two slicer instances are the cell that layout/rx_frontend_slicer.tcl draws, placed
67.5 um either side of the middle of the row, the odd slicer as drawn on the right and the
even one mirrored on the left. Their inp and inn pins face the core, and the ref and
tia_out trunks run out to them on metal4 and drop to each pin's own metal3 track. The
clocks, the trims and the outputs leave on the outer sides and the top, so no clock wire
passes the core. Each clock enters from the outer side on metal3 between two vss shields
and steps up to metal4 over the shields' tie. The slicers' vss and vdd columns are joined
to the row's tap rails by metal4 buses under the plates. The script reads every slicer
pin from the slicer cell's labels, so it follows the slicer's own layout.

Magic writes the body of an rppd as PolyRes alone, without EXTBlock (111/0), so
scripts/extblock.py adds EXTBlock over GatPoly and PolyRes of every resistor, grown by
0.18 um as the kit's own cell draws it.

Results
-------

All figures are from the extracted layout, capacitance only.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - LVS
     - 229 devices and 25 ports match
     - ``signoff run signoff/rx_frontend.toml --only drc,lvs,pex``
   * - DRC
     - the slicer cell's own errors only, twice (signoff/pending)
     - the same run
   * - rx_frontend.area_um2
     - 24598 um2
     - the same run
   * - rx_frontend.wiring_fF
     - 1363 fF
     - the same run
   * - area of the core without the slicers
     - 9958 um2
     - the same checks on a configuration of the core alone, with the slicers taken out of
       a copy of the schematic
   * - wiring capacitance of the core
     - 312 fF
     - the same run of the core alone
   * - layout fault (replica_to_tia)
     - caught by lvs (tia_out and ref shorted)
     - ``signoff run signoff/rx_frontend.toml --only faults``

tia_out carries 78 fF of wiring capacitance in the whole block, and in 76 fF, against the
5 fF and 9 fF of the tia's estimated wire loads. Most of in's is the bottom plate of the
coupling capacitor. Between tia_out and ref there are 8.1 fF, of which 7 fF lie inside the
two slicers, where inp and inn run side by side (3.5 fF in the slicer extracted alone).
Each clock couples 0.03 fF to ref and to tia_out.

Failures met
------------

The first GDS had no rppd at all in LVS. EXTBlock had been taken from GatPoly that
touches PolyRes, but Magic writes GatPoly only under the resistor heads, so the body was
left bare. The block is now taken from GatPoly and PolyRes merged, and the next extraction
matched.

The first DRC run of the row failed six rules. The rppd generator draws its own via1 on
each head by default, which merged with the via stacks of the divider terminals into
cuts of the wrong size (V1.a) and left small metal2 islands (M2.d). The resistors are now
generated with vias 0. The tap straps ended flush with their via1 (V1.c, V1.c1) and now
run past it. The metal1 pad at each divider junction made a notch beside the next head
(M1.b) and now has the height of the head-to-head link. The dummies' gate ties and the
replica pg landing came within 0.16 um of the generator's gate contact tabs (M2.b). The
ties are now wider, so they cover the nearest tabs, and the landing sits on a tab. The
next run passed DRC with zero errors and matched in LVS.

With the slicers placed, every pin read from the slicer cell came back at one point.
``findlabel`` leaves the box alone when the box is not in the coordinates of the cell just
loaded, so each ``load`` is now followed by a box in that cell. The next run matched in
LVS. Its DRC showed two notches of the top-level wiring, where the shields' tie met its
metal3 bus (M3.a) and where the ref landing met the end of its trunk (M4.b). Both were
redrawn as overlapping rectangles, and the run after that left only the slicer cell's own
errors.
