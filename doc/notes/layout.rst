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

The table and this paragraph describe the block with the earlier slicer. The present
slicer's figures for the block (245 devices match in LVS) are given under Slicer. With it,
``signoff run -j 1 signoff/rx_frontend.toml --only faults`` still catches replica_to_tia.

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

The devices stand in seven rows with their gate contacts on top. Sources and drains leave
downwards and gates upwards on metal2, to metal3 tracks in the channel between two rows.
Metal4 columns join the tracks of one net in different channels. Nets whose tracks never
overlap share a track, so the enables of the two wings share tracks, some of them with
inp. The script fails without a GDS when two tracks or two columns of
different nets meet.

.. list-table:: Rows, from the bottom
   :header-rows: 1

   * - row
     - devices
   * - 0
     - tail (XM1, 16 fingers of 3 um)
   * - 1, 2
     - input pair in the middle, 8 units of 2 fingers of 4 um, ABBA over BAAB, each
       drain between two tail strips; a pmos wing on each side with the trim switches and
       their precharge devices (bits 3 to 5 in row 1, bits 0 to 2 and the drain reset in
       row 2), p side left and n side right
   * - 3
     - XM4, XM5 and the output nmos
   * - 4
     - latch reset, equaliser and cross-coupled pmos, output pmos
   * - 5
     - pmos of the trim decoder
   * - 6
     - nmos of the trim decoder

drain_p and drain_n therefore reach only the two channels of the pair and the channel
under XM4 and XM5, and their tracks lie in mirrored places, next to vdd in one channel
and next to tail in both. Enable tracks lie between clk and inp and between inp and inn,
down_qb separates the latch nodes in one channel, and down_q and down_qb separate q from
qb.

The cap_cmim units lie over the wings in one block for each net, filled in rows of units
at a 1.74 um by 1.75 um pitch over a metal5 plate on vss. A TopMetal1 sheet joins the top
plates and covers a metal5 island in a gap of the block's first row, from which a metal4
column drops onto the net's own switch and precharge devices. The drain plate lies
lowest and bit 5 highest, so a bit's column passes under the blocks of smaller bits only.
The blocks of the p side end in a vss column at the left edge and those of the n side in
the vss column at the right edge.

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
     - bottom edge, columns over the full height at the right edge

Results
~~~~~~~

``signoff run -j 1 CONFIG --only drc,lvs,pex``, where CONFIG is a configuration of kind
analog that holds the slicer alone (layout build/layout/slicer.gds, schematic
build/cells/slicer.spice, parasitics "c", the corners of rx_frontend), gave these figures
for the layout of commit d63e9de. ``signoff run -j 1 signoff/rx_frontend.toml --only
drc,lvs,pex`` passed DRC and LVS with the same slicer.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DRC, kit deck
     - no violation (antennas and density not run)
   * - LVS
     - 118 devices match
   * - size
     - 38.44 um by 64.11 um, 2464 um2
   * - wiring capacitance, all nets
     - 383.1 fF
   * - rx_frontend.area_um2
     - 20842 um2 (21401 um2 with the earlier slicer)
   * - rx_frontend.wiring_fF
     - 1142.9 fF (1075 fF with the earlier slicer)

.. list-table:: Extracted wiring capacitance of the slicer (fF), couplings included
   :header-rows: 1

   * - net
     - this layout
     - earlier layout
     - schematic estimate before
   * - drain_p, drain_n
     - 28.0, 26.1
     - 36.0, 32.1
     - 4, 4
   * - latch_p, latch_n
     - 14.4, 14.4
     - 16.0, 16.4
     - 1.5, 1.5
   * - tail
     - 28.4
     - 26.1
     - 2.5
   * - clk
     - 36.4
     - 26.3
     - 6
   * - q, qb
     - 13.1, 9.6
     - 15.9, 13.3
     - 1, 1
   * - cap_p0 .. cap_p5
     - 5.8, 4.9, 4.8, 9.9, 11.3, 13.9
     - 3.3, 4.1, 6.2, 8.9, 14.7, 17.6
     - 0.6 .. 1.6
   * - cap_n0 .. cap_n5
     - 5.2, 4.8, 4.9, 8.6, 10.8, 15.1
     - 2.3, 3.0, 4.2, 6.6, 9.7, 13.0
     - 0.6 .. 1.6

The drain, latch and output nodes did not fall to the aimed 10 fF and 5 fF. Most of
their wiring sits in the devices themselves, not in the tracks. In the extraction
(flat.ext of the same run) drain_p carries 84 um of metal1 edge, mostly the generator's
contact strips on the pair and switch fingers, and 5.9 fF to tail, which runs beside it
in the pair's strips, stubs and tracks. Each latch node couples 5.3 fF to the other through the
cross-coupled devices and the equaliser. The wings add clk wiring, since the precharge
gates of both wings are joined across the core in two channels. cells/slicer.wires.spice
now holds this wiring.

The slicer testbench was run on the extracted netlist of commit d63e9de (flat,
capacitance only) with ``signoff sim CONFIG slicer --corner CORNER -j 1``, where CONFIG is
signoff/tram_line.toml with a ``[[cell]]`` entry whose netlist is the extraction. The
earlier layout's figures are from the same bench on its own extraction.

.. list-table:: Slicer testbench on the extracted slicer
   :header-rows: 1

   * - figure
     - limit
     - typ
     - slow
     - fast
     - earlier layout, slow
   * - clk_q_ps
     - at most 250 at slow
     - 257.8
     - 360.3
     - 179.3
     - 398.7
   * - trim_pos_mv, trim_neg_mv
     - at least 90
     - 111.25, 112.25
     - 98.75, 98.25
     - 109.25, 109.75
     - 66.25, 66.25
   * - trim_step_mv
     - at most 4
     - 3.25
     - 15.75
     - 3.25
     - 15.75
   * - memory_mv
     - at most 0.5
     - 0.5
     - 13.375
     - 0
     - 15.875

Typ and fast now meet every trim row. Slow still misses clock to q, the largest step and
memory. The sizing trials that followed are described in the slicer's design notes.

Problems met
~~~~~~~~~~~~

MIM unit below the minimum area. The schematic's unit of 1.14 um square (1.2996 um2) is
below the kit deck's MIM.f minimum of 1.30 um2, and the first GDS had 110 MIM.f errors. The
units are drawn 1.14 um by 1.15 um (1.311 um2), as the schematic now has them.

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

Long drain and trim nets in eight rows. The earlier floorplan stacked the switch row above
the output pmos and the capacitor rows over the whole core, so drain_p ran 34 um of metal4
and its tracks spanned a 35 um switch row. The switches now stand in wings beside the pair
and the capacitors in blocks over the wings. This took drain_p only from 36.0 to 33.7 fF,
because the generator's strips and stubs dominate, so the pair's drains were moved between
two tail strips (30.4 fF).

Open trim nets. In the first wing layout LVS found the top plates of bits 0 and 1 apart
from their switches. Their blocks lie below their tracks, and the column was drawn only
upwards from the track. The column now spans both the island and the track.

Unequal drains. With the drain_p track below drain_n in both pair channels, drain_p had
longer stubs and vdd as a neighbour, and carried 30.4 fF against 25.4 fF. The order is now
mirrored between the two channels and the drain columns lie mirrored in the pair
(27.9 fF and 26.1 fF).

Clock and inputs side by side. An order with clk next to inp put 2.6 fF between them, and
with inn next to drain_p the two inputs saw different loads. Enable tracks now separate
clk, inp, inn and the drains, and inp and inn moved from 5.4 fF to 1.9 fF of coupling,
which also lowers the coupling between ref and tia_out in rx_frontend from 8.3 fF to
4.7 fF. tia_out carries 77.6 fF and ref 83.5 fF in the whole block.

Slicers closer to the row. With the slicers placed 65.5 um from the middle instead of
67.5 um, DRC passed but LVS found tia_out shorted to vss. The vss trunk runs out to
65.4 um, so the likely cause is the tia_out landing beside the slicer meeting the trunk's
end. This was not traced further, and the slicers stay at 67.5 um.
