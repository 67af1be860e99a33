tram-line datasheet
===================

tram-line carries one data bit at 2 Gb/s and its forwarded 1 GHz clock over 4 mm of
interposer wire, from a CMOS inverter driver to two 4-bit deserialiser words and, through the
receive logic, to a 16-bit word at 125 MHz. The slice serves sixteen such bits on one clock
path. This page is the reference for the block figures, the logic's interface and the model's
views.

Every figure names the run that made it and comes from a schematic simulation with estimated
wire loads, from the extracted receive front end, or from the model where it says so. The
receive front end (tia, replica and both slicers) is drawn and extracted, and the offset and
lane figures below are taken on its extraction. Unless a section names another run, the typ,
slow and fast columns come from the whole sign-off run named in the README (``signoff run
signoff/tram_line.toml``), the crossed corners from ``signoff run
signoff/crossed.toml`` and from block runs with ``signoff sim`` whose commands are given in the
block notes in doc/notes/. The corners are those of the locked limits: typ (tt, 1.2 V, 25 C),
slow (ss, 1.14 V, 125 C, resistors and capacitors worst, transmit die at 1.26 V) and fast (ff,
1.26 V, -40 C, best, transmit die at 1.14 V). The crossed corners are ss at 1.14 V and -40 C,
ff at 1.14 V and 125 C, and the passives against the transistors (ss with best-case and ff
with worst-case resistors and capacitors).

Interfaces
----------

The analog slice (level lane in spice/) and the receive logic (tram_rx in rtl/) meet at the
deserialiser words, the codes and the divided clocks.

.. list-table::
   :header-rows: 1

   * - signal
     - direction
     - description
   * - din, cin
     - in, transmit die
     - data and forwarded clock, CMOS levels on vdd_tx
   * - oe
     - in, transmit die
     - driver enable, low puts the pad in high impedance
   * - sel[4:0]
     - in
     - shared coarse delay tap, binary, moved one tap a step while the clock runs
   * - fine[3:0]
     - in
     - fine delay code of the bit: 0 to 7 in the walk, 8 to 15 for its own deskew
   * - trim_even[6:0], trim_odd[6:0]
     - in
     - slicer trim, bit 6 set for a positive code, bits 5 to 0 the magnitude
   * - rst_n
     - in
     - divider reset, low active
   * - q_even[3:0], q_odd[3:0]
     - out
     - deserialiser words, q[0] the earliest bit, valid at the rising edge of clk_250
   * - clk_250, clk_125
     - out
     - divided clocks for the logic, from one counter


The registers, the training sequence and its cause codes are in doc/logic.rst.

Transmit driver
---------------

A NAND and NOR pre-driver with break-before-make drives an output inverter, and an rppd series
resistor carries most of the output resistance, so it spreads less over corners than the
transistors. Figures from the tx_driver bench. The crossed-corner configuration holds every row
at both transmit supplies and both temperatures at each of the five process and passive
corners: worst 174.7 and 224.4 ohm, 56.6 ps and 4.9 ps of dead time (doc/notes/tx_driver.rst).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - budget or limit
   * - output resistance, lowest (ohm)
     - 193.6
     - 214.7
     - 176.3
     - 170 or more
   * - output resistance, highest (ohm)
     - 198.1
     - 220.6
     - 178.2
     - 230 or less
   * - 20-80 % edge into the 150 fF pad alone (ps)
     - 46.0
     - 52.5
     - 41.1
     - under 60
   * - gap between the output gates (ps)
     - 9.3
     - 8.7
     - 9.3
     - positive
   * - din to pad delay (ps)
     - 230
     - 263
     - 210
     - 
   * - energy of one rise and one fall into the pad (fJ)
     - 1522
     - 1647
     - 1411
     - 
   * - leakage in high impedance (uA)
     - 0.004
     - 0.044
     - 0.001
     - 


Channel model
-------------

The channel is the project's own model of three coupled lines, 20 RLC sections of 0.2 mm,
70 ohm/mm at 25 C with the copper's temperature coefficient, 0.5 nH/mm with 0.15 nH/mm to
each neighbour, 100 fF/mm to ground and 50 fF/mm to each neighbour, and 150 fF at each end
with the ESD diodes. Loss is taken at 1 GHz from 50 ohm into the far pad alone. No compliance
with a standard is claimed. At ss, 1.14 V, -40 C the loss is 2.40 dB and at ff, 1.14 V, 125 C
4.78 dB, because the copper follows temperature only (doc/notes/channel.rst).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - budget or limit
   * - loss into the far pad alone (dB)
     - 3.34
     - 4.79
     - 2.38
     - 3.0 or more at typ
   * - coupling to both neighbours, share of the wire's capacitance (%)
     - 50
     - 50
     - 50
     - 45 or more


.. image:: plots/channel_loss.png

Receive TIA and replica
-----------------------

The TIA is one inverter with rppd feedback. Its pull-up gate is biased from a divider of the
TIA's own input through a 5.4 pF cap_cmim, so its drive follows the threshold rather than the
supply, and its input resistance stays under 60 ohm at every crossing of the supply,
temperature and process ranges. The replica is the same unit at a quarter width with its input
tied to its output. The bandwidth is taken from a 200 ohm source
through the pads and the 4 mm line to the TIA output, with both slicers as its load. Figures
from the tia bench of the sign-off run named in the README.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - budget or limit
   * - input resistance, worst from 10 MHz to 1 GHz (ohm)
     - 41.6
     - 58.2
     - 30.7
     - 60 or less
   * - input resistance, worst over 1.14 and 1.26 V, -40 and 125 C (ohm)
     - 48.6
     - 59.4
     - 41.8
     - 60 or less
   * - transimpedance (ohm)
     - 225.9
     - 235.0
     - 213.6
     - 200 to 250
   * - transimpedance over 1.14 and 1.26 V, -40 and 125 C (ohm)
     - 220.3 to 231.3
     - 231.8 to 247.2
     - 203.1 to 213.6
     - 200 to 250
   * - bandwidth behind the line (GHz)
     - 1.63
     - 1.29
     - 2.03
     - 2 or more
   * - tia supply current (mA)
     - 2.43
     - 1.64
     - 4.07
     - 2.5 or less at typ
   * - replica supply current (mA)
     - 0.61
     - 0.41
     - 1.02
     - 
   * - output against the replica, nominal devices (mV)
     - 1.00
     - 1.01
     - 1.00
     - 
   * - output noise rms, 1 MHz to 10 GHz (mV)
     - 0.28
     - 0.33
     - 0.25
     - 
   * - linearity error at +-1.2 mA (%)
     - 2.4
     - 4.3
     - 1.5
     - 


The bandwidth behind the line misses its 2 GHz budget at typ and slow, and stands in
signoff/pending. The eye at the TIA output, which is what the slicers see, meets its rows (see
the README). In the crossed configuration the transimpedance leaves its window where the
resistors sit at the other extreme from the transistors (187.0 ohm at ss, 1.14 V, -40 C with
best-case rppd and 257.8 ohm at ff, 1.26 V, -40 C with worst-case rppd, ``signoff run
signoff/crossed.toml``), because the low-frequency transimpedance is the feedback resistor less
the input resistance. A bias from a constant-gm reference on rppd met both crossed rows in the
tia bench but raised the TIA-to-replica mismatch sixfold and its bias settling to 1.6 us, so it
is not in the cell (doc/notes/tia.rst). This also stands in signoff/pending. Over 30 mismatch
samples at typ the TIA's output against the replica has a sigma of 1.81 mV (doc/notes/tia.rst).

Slicer
------

A StrongARM latch with an SR output latch. The input pair is 32 um at a length of 0.3 um,
which carries about three times the current of the shortest length at the input's low common
mode (about 0.57 V at slow) and -40 C. The trim is a sign bit and six binary bits of cap_cmim on
the integrating nodes of one side or the other, each capacitor precharged to vdd in the reset
phase so that no decision remembers the last, and a fixed 8 fF on each integrating node sets the
weight of the smallest step. Figures from the slicer bench of the sign-off run named in the
README, with the input offset applied at the slicer.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - budget or limit
   * - clock to q at 10 mV (ps)
     - 176.2
     - 242.7
     - 129.0
     - under 250 at slow
   * - offset at code 0, nominal devices (mV)
     - -1.0
     - -1.5
     - -1.0
     - 
   * - trim range at code +63 and -63 (mV)
     - 138.75, 138.75
     - 154.75, 156.25
     - 134.25, 134.25
     - 90 or more
   * - largest step between adjacent codes (mV)
     - 3.25
     - 3.75
     - 3.25
     - 4 or less
   * - trip point after a high decision against after a low one (mV)
     - 0.125
     - 0.125
     - 0.25
     - 0.5 or less


At ss, 1.14 V, -40 C the slicer takes 254.4 ps at 10 mV, its trim reaches 96.75 mV either
way with steps of at most 2.25 mV, and it keeps 2.25 mV of memory. At ff, 1.14 V, 125 C it takes
144.9 ps, reaches 187.25 mV and its largest step is 4.75 mV, from code -1 to 0
(``signoff sim signoff/tram_line.toml slicer --corner slow --at temp=-40 --at vdd=1.14`` and
the same at fast with temp=125, doc/notes/slicer.rst). The memory and that step stand in
signoff/pending.

The bits of the trim bank do not add. At typ code -63 moves the trip point by 147.2 mV in the
front end, where the sum of its bits gives 202.4 mV (model bench of the sign-off run), so the
model measures the trim curve at 21 codes and interpolates between them (doc/model.rst).

Offset
------

The offset bench runs the extracted receive front end with the line in high impedance on each
mismatch sample, in one paused transient that steps the trim code and a bench current into the
tia's input once a clock. The RTL of offset_cal, run in Icarus, chooses the code from that
sample's transistor decisions, and the residual is the sample's trip point at that code. 30
samples a corner, 90 in all, from the CI run of commit f62ed12 (extracted front end).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - budget or limit
   * - offset after trim, worst of the samples that finish (mV)
     - 4.25
     - 5.75
     - 3.75
     - 12 or less
   * - offset after trim, mean magnitude (mV)
     - 1.93
     - 2.86
     - 1.87
     - 
   * - samples that finish
     - 30
     - 19
     - 30
     - 30
   * - offset before trim, worst (mV)
     - 11
     - 11
     - 15
     - reported
   * - offset before trim, mean magnitude (mV)
     - 5.7
     - 5.8
     - 8.7
     - 

Before trim the trip point is found to 2 mV, after trim to 0.5 mV. Eleven slow samples (1, 3,
8, 13, 14, 16, 19, 23, 24, 26 and 27) stop at the check of the accepted code, because the drawn
slicer keeps more than 1.75 mV of memory near its trip point at slow (doc/notes/slicer.rst).
Which samples stop depends on the order of the search and on the time steps, and the bench's
present search and its stop at every change of code or input (doc/notes/lane.rst, extracted
benches) moved that count from the six of the CI run of commit 75f183c. The configuration
signoff/rx_frontend.toml runs the same bench on the drawn block alone and gave the same
figures.

Clock delay
-----------

The walked code is 8 x coarse + fine with fine codes 0 to 7, 256 codes. Figures from the delay
bench, which walks the coarse code one tap a step on a running clock with div4 clocked from
the line, and moves two delay_fine copies through fine codes 0 to 15.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - budget or limit
   * - smallest step (ps)
     - 4.7
     - 12.2
     - 1.8
     - 0 or more
   * - largest step (ps)
     - 11.1
     - 17.9
     - 8.4
     - 20 or less
   * - span (ps)
     - 2528
     - 3504
     - 1855
     - 500 or more
   * - short clk_250 cycles during the walk
     - 0
     - 0
     - 0
     - 0
   * - mean coarse tap (ps)
     - 79.2
     - 110.0
     - 58.0
     - 
   * - fine step to tap ratio
     - 0.130
     - 0.123
     - 0.136
     - 0.11 to 0.143
   * - fine code 15 over code 0 (ps)
     - 161.9
     - 193.6
     - 124.1
     - 


The mean tap, the ratio and the fine range come from the walk of the same cells with the
previous split copies in the bench (doc/notes/clock.rst), the other rows from the sign-off run.
At ss, 1.14 V, -40 C the largest step is 14.4 ps with a span of 3438 ps (previous split copies),
and at ff, 1.14 V, 125 C 10.1 ps with a span of 2331 ps, with no short clk_250 cycle during the
walk (doc/notes/clock.rst). The delay path holds no kit resistor
or capacitor, so the passive corners repeat slow and fast exactly.

The even slicer samples on the rising edge of the bit clock and the odd slicer on the rising
edge of its complement, so the duty error of the clock path moves the odd sample against the
even one. clk_buffer's corrector holds its own output at 50 %, and the path after it is built so
that its rise and fall delays cancel: each bit's clock_split drives clk and clkb through two
equal stages, and every node of the coarse line carries the same load. Figures on the schematic
with estimated wire loads: clk_buffer from `make duty-mismatch` (30 fixed-seed mismatch samples
a corner, 400 ns each), the path from the clock_chain bench without mismatch (doc/notes/clock.rst).

.. list-table::
   :header-rows: 1

   * - figure (ps)
     - typ
     - slow
     - fast
     - budget
   * - clk_buffer duty error, worst of 30 samples
     - 5.33
     - 5.66
     - 4.48
     - 
   * - clk_buffer duty error, sigma over 30 samples
     - 1.71
     - 2.22
     - 1.37
     - 
   * - odd edge moved by the path after clk_buffer, coarse tap 31
     - -3.1
     - -0.6
     - 3.2
     - 
   * - odd edge moved by the path after clk_buffer, coarse tap 0
     - -2.1
     - 5.4
     - 4.1
     - 
   * - worst sample and worst tap added
     - 8.4
     - 11.1
     - 8.6
     - 10 either way

The sum at slow exceeds the budget by 1.1 ps, and the mismatch of each bit's own delay_fine and
clock_split was not run, so the duty budget stands in signoff/pending.

Deserialiser and word clock
---------------------------

Each bit has one word_retime flop that samples clk_250 on its bit clock and gives its inverse,
and both deserialisers take their load strobe from it. The strobe is launched from a rising
bit-clock edge and leaves a whole clock period, and because it follows the falling edges of
clk_250 the words load just after a clk_250 rising edge. clk_coarse, clk_250 and clk_125 each
run on a spine of 0.8 mm to sixteen bits, driven by one kit buffer each, with the lane's bit at
the far end, and div4 is clocked behind the clk_coarse buffer. Figures from the deser bench of
the sign-off run named in the README, which runs fine codes 0 and 15 at both ends of the spine
in one transient.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - budget or limit
   * - wrong words
     - 0
     - 0
     - 0
     - 0
   * - words compared
     - 24
     - 24
     - 24
     - 24 or more
   * - word groupings over the four cases
     - 1
     - 1
     - 1
     - 1
   * - word_retime setup on clk_250 (ps)
     - 294.4
     - 217.2
     - 348.2
     - 150 or more
   * - word_retime hold on clk_250 (ps)
     - 359.4
     - 324.6
     - 399.0
     - 150 or more
   * - output masters at the rail before their closing edge (ps)
     - 269.2
     - 174.9
     - 331.5
     - 150 or more
   * - q to the next clk_250 rising edge (ns)
     - 3.136
     - 3.004
     - 3.234
     - more than 3
   * - clk_250 rising edge to q (ns)
     - 0.173
     - 0.250
     - 0.120
     -

At ss, 1.14 V, -40 C and ff, 1.14 V, 125 C the bench (``signoff sim signoff/tram_line.toml
deser --corner slow --at temp=-40 --at vdd=1.14`` and the same at fast with temp=125) gave 0
wrong words, at least 177.0 ps of setup and hold on word_retime, 214.7 ps at the masters and
3.127 ns from q to the next clk_250 edge, on the cells before clock_split and the balanced delay
line (doc/notes/deser4.rst); it was not run again at those corners. A word holds the even slicer's
decisions at four bit clock rising edges and the odd slicer's at the four falling edges
between them, and the logic captures a decision nine bit-clock cycles after it is made. The
grouping does not change with the fine code, the spine end or the corner. q changes 0.12 to
0.25 ns after the clk_250 edge at the bit, so the logic's flow must hold its rx_bits inputs
against that edge.

Lane
----

The lane is one data bit and the forwarded clock from the driver's input to the deserialiser
outputs, every block as transistors, with both neighbours of both wires carrying PRBS7 at other
phases. It runs at each corner on the codes that the logic trained on the model of the same
corner: 16 bits of settling, 127 compared bits of PRBS7 and 24 bits of drain. 127 bits prove no
low error rate, and ngspice's devices are silent in transient. Each run starts from rest with
the TIAs, the replica and the lines preset at the operating point of the TIA and the replica
alone, and the energy is taken over the last PRBS7 period sent.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - limit
   * - errors in 127 compared bits
     - 0
     - 0
     - 0
     - 0
   * - eye height at the TIA output against the replica (mV)
     - 464.1
     - 331.7
     - 548.0
     - 80 or more at slow
   * - eye width at the TIA output (UI)
     - 0.970
     - 0.956
     - 0.976
     - 0.55 or more at slow
   * - energy, data bit plus 1/16 of the clock path (pJ/b)
     - 3.85
     - 3.05
     - 5.40
     - 7 or less at typ
   * - sampling point against the eye centre, even and odd slicer (ps)
     - -3.6, -4.4
     - 8.9, -11.5
     - -13.5, 1.4
     - 
   * - vb's change over the run (mV)
     - -0.101
     - -0.241
     - 0.073
     - 
   * - trained codes of the lane's bit: coarse, fine, trims
     - 5, 7, 0 and 0
     - 3, 7, 0 and 0
     - 5, 5, 0 and 0
     - 
   * - ngspice CPU of the compared run (s)
     - 1108
     - 1074
     - 1167
     - 

Figures from the lane bench of the CI run of commit f62ed12, with the receive front end
extracted from its layout and every other block a schematic with estimated wire loads. The
forwarded clock runs at its period from time zero, and the clock front is settled and preset
before the data starts (doc/notes/clock.rst).


Energy per bit by block
-----------------------

The lane's energy row counts the data bit's supplies and one sixteenth of the clock path's,
from the driver to the deserialisers, over the last PRBS7 period sent. The architecture's budget shares
it out as driver and line 0.9, tia 1.4, replica 0.35, slicers 0.2, deserialisers 0.3, fine
delay 0.1 and clock path 0.25 pJ/b. The lane is not split by block in the bench. From the block
benches at typ, the tia draws 2.43 mA (1.46 pJ/b at 1.2 V) and the replica 0.61 mA (0.36 pJ/b),
and the driver spends 1.52 pJ a rise and fall into the pad alone, about 0.38 pJ/b at PRBS7's 64 transitions in 127 bits.

Model views
-----------

The model, the statistical eye and the IBIS and AMI views are described in doc/model.rst.
views/tram_line.ibs holds the driver's I-V and V-t tables and the receiver's C_comp and input
I-V at typ, slow (min) and fast (max), and views/tram_line_rx.ami with
views/tram_line_rx.cpp is the AMI receiver (the TIA's transfer from pad voltage to slicer
input), built with g++ and loaded by pyibis-ami. They are written by ``make views`` from the
model bench at each corner.

Receive front end layout
------------------------

rx_frontend (the data tia, the replica, both slicers and the reference decoupling) is drawn by
layout/rx_frontend.tcl and layout/rx_frontend_slicer.tcl in Magic with the kit's device
generators, and ``make layout`` writes its GDS. The tia's eight inverter units and the
replica's two share one row in the order dummy, four tia, two replica, four tia, dummy, so
both centroids fall on the middle of the row. The cap_cmim plates lie over the devices and the
bias dividers, the two slicers are mirrored about the ref and tia_out pair with their input
pairs common-centroid, and each clock enters from the outer side between vss shields. The
floorplan and the failures met while drawing it are in doc/notes/layout.rst.

.. image:: plots/layout_rx_frontend.png

.. list-table:: From ``signoff run signoff/rx_frontend.toml`` in the CI run named in the README
   :header-rows: 1

   * - figure
     - value
   * - DRC in the kit's deck
     - no violation (antenna and density rules are not run)
   * - LVS
     - 229 devices and 25 ports match
   * - area
     - 20842 um2 (217.9 um by 95.7 um)
   * - extracted wiring capacitance, all nets (capacitance only)
     - 1143 fF
   * - slicer cell
     - 38.44 um by 64.11 um, 383 fF of wiring

The extracted wiring of the compact slicer is 28.0 and 26.1 fF on drain_p and drain_n, 14.4 fF
on each latch node and 13.1 and 9.6 fF on q and qb, against 1 to 4 fF that the first schematic
estimated. cells/slicer.wires.spice now holds these couplings, so the slicer bench on the
schematic sees the drawn loads. At slow the slicer no longer decides a small input within the
clock's high phase (doc/notes/slicer.rst, third attempt at slow), which is the cause of every
slicer and offset row that stands open at slow in signoff/pending.

Logic implementation
--------------------

tram_rx is placed and routed in SG13G2 by the kit's stock OpenROAD flow scripts (platform
ihp-sg13g2) with ``make flow``, which runs flow/run.sh into build/flow. The settings are in
flow/config.mk and the constraints in flow/tram_rx.sdc. Yosys reads rtl/ through read_slang and
maps with abc's area script. The flow times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty in one session, with derates of 5 % early and late, and repairs both corners.

.. list-table:: Clocks
   :header-rows: 1

   * - clock
     - period (ns)
     - source
   * - clk_250
     - 4.0
     - port clk_250
   * - clk_125
     - 8.0
     - clk_250 divided by two at port clk_125, so the gearbox hand-over is timed as synchronous
   * - ref_clk
     - 20.0
     - port ref_clk, asynchronous to the other two

Uncertainty is 0.10 ns for setup and 0.05 ns for hold. Once the clock tree is built, every
port budget counts from a register clock pin of its clock, because the registers sit on the
spine tap at which the deserialiser timing is given (flow/post_cts.tcl reads the SDC again and
then repairs timing). rst_n is a false path, since each domain releases it through its own
reset_sync.

.. list-table:: Port budgets
   :header-rows: 1

   * - ports
     - clock
     - min (ns)
     - max (ns)
   * - rx_bits inputs
     - clk_250
     - 0.1
     - 1.0
   * - reg_en, reg_we, reg_addr, reg_wdata, tx_mode_ack inputs
     - clk_125
     - 0.0
     - 1.6
   * - every output
     - clk_125
     - 0.0
     - 1.6

Inputs are driven by sg13g2_buf_4 and outputs carry 10 fF. The clock tree uses clusters of at
most 8 sinks, and routing uses tracks of 0.48 um by 0.42 um on Metal1 to Metal5 with a global
routing layer adjustment of 0.3. Fill cells are sg13g2_fill_1 and sg13g2_fill_2 only.

No run has reached the routed design yet, so the flow bench (``python3 -m tramline.flow``) has
not printed its figures and its three rows stand in signoff/pending. The figures below come
from ``NUM_CORES=2 flow/run.sh build/flow`` on commit 25910be, stopped during timing repair
after the clock tree, and from a copy of its placed design continued with ``NUM_CORES=2
flow/run.sh build/flow_routed SETUP_SLACK_MARGIN=-30``, which repairs hold only. The slack of
each corner on its own was read from that copy's 4_cts.odb with flow/corner_report.tcl, the
hook that writes the final report of each corner. ``signoff sim signoff/tram_line.toml flow
--corner typ`` was started on 255f0f0 and stopped during synthesis, which shows the bench
running the flow on one thread in its own run folder and leaving all three rows unmeasured
when the flow stops.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - instances after the floorplan, of which flops
     - 78,431, 7,617
   * - cell area (mm2)
     - 1.02
   * - core area (mm2) and utilisation
     - 4.45, 23 %
   * - worst setup slack after detailed placement, slow (ns)
     - -15.49
   * - worst setup slack in the repair after the clock tree, iteration 1490 (ns)
     - -5.22
   * - setup and hold violating endpoints after the clock tree, before repair
     - 5,488 and 608
   * - worst setup slack after hold repair, no setup repair, slow and fast (ns)
     - -15.56, -1.82
   * - worst hold slack after hold repair, slow and fast (ns)
     - 0.094, 0.051
   * - hold buffers inserted after the clock tree
     - 1,042 at 303 endpoints
   * - slew, capacitance and fanout violations after the clock tree
     - 0, 1, 0
   * - CPU from synthesis to detailed placement (min)
     - 25.7
   * - CPU of clock tree synthesis and hold repair (min)
     - 8.8

The slack after the clock tree is taken with placement parasitics.

The setup misses come from the training engines, which compare all 32 slicers or 16 bits in one
word clock (doc/notes/logic.rst). The netlist alone makes the flow far longer than the
10 CPU minutes planned for it.
