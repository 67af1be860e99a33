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
to the row's tap rails by metal4 buses under the plates. The script takes every slicer
pin from the table that the slicer's script keeps, so it follows the slicer's own layout,
and it stops without a GDS when a pin is missing.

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
     - ``signoff run -j 1 signoff/rx_frontend.toml`` (verdict OPEN, the offset row pending)
   * - DRC, kit deck
     - no violation (antennas and density not run)
     - the same run
   * - rx_frontend.area_um2
     - 21401 um2
     - the same run
   * - rx_frontend.wiring_fF
     - 1075 fF
     - the same run
   * - layout fault (replica_to_tia)
     - caught by lvs (tia_out and ref shorted)
     - ``signoff run signoff/rx_frontend.toml --only faults``

tia_out carries 77 fF of wiring capacitance in the whole block, and in 76 fF, against the
5 fF and 9 fF of the tia's estimated wire loads. Most of in's is the bottom plate of the
coupling capacitor. Between tia_out and ref there are 8.3 fF, of which 7.2 fF lie inside
the two slicers, where inp and inn run side by side (3.6 fF in the slicer extracted alone).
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
loaded. Each ``load`` is now followed by a box in that cell, and the pins are taken from
the slicer script's own table. The next run matched in LVS. Its DRC showed two notches of the top-level wiring, where the shields' tie met its
metal3 bus (M3.a) and where the ref landing met the end of its trunk (M4.b). Both were
redrawn as overlapping rectangles, and the run after that left only the slicer cell's own
errors, which its later revision removed.

The extracted block was then simulated in the offset, trim, model and lane benches (lane
note, the lane on the extracted front end). At slow its slicers no longer decide small inputs
within the clock's high phase. The offset bench stopped on both samples of its first
extracted run at the check of the accepted code, with decisions that flip from one clock to
the next at the same input and up to half of them unresolved at the read (slicer note,
offset bench). The model's trim deck on the extracted block at slow put the trip point at
code 0 at +24.5 mV and gave a curve that is not monotonic on the negative side (code -16 at
75.1 mV, -31 at 111.5 mV, -32 at 60.5 mV, -47 at 93.6 mV, -63 at 129.5 mV), with a largest
step of 51 mV, where the schematic gives 5.9 mV. The trim bench alone on the extracted block
(``signoff sim signoff/tram_line.toml trim --corner slow -j 1``) gives the same curve, and its
rows still hold (range 104.98 mV, no code unresolved). The cause at slow is the wiring on the
slicer's regenerating nodes (drains, latch nodes and tail at 5 to 10 times the estimate), which
slows the latch, most of all with a large trim load on one drain. At typ the extracted curve is
also not monotonic (lane bench at typ, the model's trim deck: largest step 16.56 mV, the bits
summing 26.3 mV away from the measured shift at code -63 and 19.0 mV at +63), because the
wiring on the trim nets no longer keeps the banks in the schematic's binary ratios (slicer
section below). No cell was changed for either.

Slicer
------

The proc ``draw_slicer`` in layout/rx_frontend_slicer.tcl creates the Magic cell
``slicer``, which rx_frontend places twice, mirrored about the ref and tia_out pair. Every
device is drawn by Magic's own sg13g2 generators (sg13_lv_nmos, sg13_lv_pmos and cap_cmim)
with the schematic's sizes. Devices that the schematic multiplies are drawn as one device
of the same total width with a few fingers, which LVS merges back. ``make layout-slicer``
runs Magic in batch and writes build/layout/slicer.gds.

The devices stand in eight rows with their gate contacts on top. Sources and drains leave
downwards and gates upwards on metal2, to metal3 tracks in the channel between two rows.
Metal4 columns join the tracks of one net in different channels, and the supplies run in
two metal4 columns right of the rows over the full height.

.. list-table:: Rows, from the bottom
   :header-rows: 1

   * - row
     - devices
   * - 0
     - tail (XM1, 16 fingers of 3 um)
   * - 1, 2
     - input pair, 8 units of 2 fingers of 4 um, ABBA over BAAB
   * - 3
     - XM4, XM5 and the output nmos
   * - 4
     - reset and cross-coupled pmos, output pmos
   * - 5
     - trim switches and their precharge pmos, p side left and n side right, each bit's
       pair beside each other
   * - 6
     - pmos of the trim decoder
   * - 7
     - nmos of the trim decoder

The cap_cmim units lie over the devices in rows of one net each. A TopMetal1 strip joins
the top plates of a row and ends over a metal5 island, from which the net's metal4 column
drops onto its own switch and precharge devices. The p side, drain_p and drain_n lie below
the switch row and the n side above it, each row over a metal5 plate on vss.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - layer
     - place
   * - inp, inn
     - metal3
     - left edge, the side that faces ref and tia_out
   * - clk, q, qb
     - metal3
     - right edge, the outer side
   * - trim[6] .. trim[0]
     - metal4
     - top edge
   * - vdd, vss
     - metal4
     - bottom edge, columns over the full height right of the rows

Results
~~~~~~~

``signoff run`` with ``--only drc,lvs,pex`` on a configuration of kind analog that holds
the slicer alone (layout build/layout/slicer.gds, schematic build/cells/slicer.spice,
parasitics "c", the corners of rx_frontend) gave these figures for the extracted layout.
No simulation of the extracted slicer is included here.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DRC, kit deck
     - no violation (antennas and density not run)
   * - LVS
     - 108 devices and 14 ports match
   * - size
     - 37.49 um by 67.54 um, 2532 um2
   * - wiring capacitance, all nets
     - 349.7 fF

.. list-table:: Extracted wiring capacitance against the schematic's estimate (fF)
   :header-rows: 1

   * - net
     - extracted
     - estimate in cells/slicer.wires.spice
   * - drain_p, drain_n
     - 36.0, 32.1
     - 4, 4
   * - latch_p, latch_n
     - 16.0, 16.4
     - 1.5, 1.5
   * - tail
     - 26.1
     - 2.5
   * - clk
     - 26.3
     - 6
   * - q, qb
     - 15.9, 13.3
     - 1, 1
   * - cap_p0 .. cap_p5
     - 3.3, 4.1, 6.2, 8.9, 14.7, 17.6
     - 0.6 .. 1.6
   * - cap_n0 .. cap_n5
     - 2.3, 3.0, 4.2, 6.6, 9.7, 13.0
     - 0.6 .. 1.6

Every net carries several times its estimate, and the trim banks are no longer in the
ratios that the schematic simulates.

The slicer testbench was run on this extracted netlist (flat, capacitance only) with
``signoff sim CONFIG slicer --corner CORNER``, where CONFIG is signoff/tram_line.toml with
a ``[[cell]]`` entry that takes the slicer's netlist from the extraction. The schematic
column is the same bench on signoff/tram_line.toml at slow, from the same runs.

.. list-table:: Slicer testbench, extracted layout against the schematic
   :header-rows: 1

   * - figure
     - limit
     - schematic, slow
     - extracted, typ
     - extracted, slow
     - extracted, fast
   * - clk_q_ps
     - at most 250
     - 242.7
     - 294.9
     - 398.7
     - 204.8
   * - trim_pos_mv, trim_neg_mv
     - at least 90
     - 154.75, 156.25
     - 104.25, 108.75
     - 66.25, 66.25
     - 101.25, 106.75
   * - trim_step_mv
     - at most 4
     - 3.75
     - 14.75
     - 15.75
     - 15.75
   * - memory_mv
     - at most 0.5
     - 0.125
     - 0.5
     - 15.875
     - 0.25

The drawn slicer misses every slicer row at slow. The clock to output delay grows with the
wiring on drain_p, drain_n and the latch nodes, and at slow the reset no longer finishes
within the half period, which shows as memory. The largest trim step is the carry into
bit 5, because the wiring of bits 0 to 4 (3 to 15 fF each) now outweighs the extra units
that the schematic gives bit 5. The wiring of this floorplan must come down several times,
or the slicer must be sized and its trim weights set against these loads, before the
drawn front end can meet the slicer and offset rows.

Problems met
~~~~~~~~~~~~

MIM unit below the minimum area. The schematic's unit of 1.14 um square (1.2996 um2) is
below the kit deck's MIM.f minimum of 1.30 um2, and the first GDS had 110 MIM.f errors. The
units are drawn 1.14 um by 1.15 um (1.311 um2, 0.9 % more area and 0.4 % more perimeter),
which LVS accepts within its 1 %. The schematic should take l = 1.15u so that both agree
exactly.

No Vmim in the generator's small capacitor. For a 1.14 um plate Magic's cap_cmim generator
draws the MIM contact 0.74 um wide, while the GDS output places a Vmim cut only with 0.36 um
of border round 0.42 um, so the GDS held no Vmim. Every top plate floated and LVS found 116
capacitors against 14. The contact is widened to the whole plate in each generated cell.

Substrate taps drawn as n+. The taps of the nmos rows were first drawn as nsd, which left
every nmos body on an untied substrate in LVS. They are psd and psc now, and the pmos rows
take nsd and nsc inside the nwell.

Notches at via pads. Pads 0.21 um wide on 0.2 um wires left 0.005 um steps, which the deck
read as 111 M2.b, M3.b and M4.b notches. Wires are drawn 0.21 um wide. Two stubs of one net
0.32 um apart gave a V2.b error and now share one via and a metal2 bridge.

Trim nodes loaded by long wires. In the first floorplan the capacitor rows ended in a band
right of the cell, so each trim net ran up to 50 um of metal3 and metal4. This put 18 to
38 fF on every trim node and 16 fF between drain_p and drain_n. The rows now end over their
own switches, and tail and vdd tracks separate drain_p from drain_n, which gives the
figures above.
