tram-line datasheet
===================

tram-line carries one data bit at 2 Gb/s and its forwarded 1 GHz clock over 4 mm of
interposer wire, from a CMOS inverter driver to two 4-bit deserialiser words. Every figure
below is from a schematic simulation with estimated wire loads (no layout is drawn yet), on the
cells of this revision: the driver, channel and TIA tables from ``signoff sim
signoff/tram_line.toml BENCH --corner CORNER``, the offset and delay figures from the whole
``signoff run signoff/tram_line.toml``, and the slicer and deserialiser figures from their own
benches run with ``signoff sim``. Corners are those of the locked limits: typ (tt, 1.2 V, 25 C), slow (ss, 1.14 V,
125 C, with the transmit die at 1.26 V) and fast (ff, 1.26 V, -40 C, with the transmit die at
1.14 V).

Interfaces
----------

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
     - driver enable; low puts the pad in high impedance
   * - sel[4:0]
     - in
     - coarse delay tap, binary, one tap a step while the clock runs
   * - fine[3:0]
     - in
     - fine delay code of the bit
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
     - divided clocks for the logic

Transmit driver
---------------

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - budget
   * - output resistance, lowest (ohm)
     - 190.8
     - 212.8
     - 173.1
     - 170 or more
   * - output resistance, highest (ohm)
     - 202.1
     - 228.0
     - 185.1
     - 230 or less
   * - 20-80 % edge into the 150 fF pad alone (ps)
     - 49.9
     - 57.9
     - 44.6
     - under 60
   * - gap between the output gates (ps)
     - 6.3
     - 5.1
     - 6.7
     - positive
   * - leakage in high impedance (uA)
     - 0.002
     - 0.023
     - 0.001
     -

Channel model
-------------

The channel is the project's own model of three coupled lines, 20 RLC sections of 0.2 mm,
70 ohm/mm at 25 C with the copper's temperature coefficient, 0.5 nH/mm with 0.15 nH/mm to
each neighbour, 100 fF/mm to ground and 50 fF/mm to each neighbour, and 150 fF at each end
with the ESD diodes. Loss is taken at 1 GHz from 50 ohm into the far pad alone.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - loss into the far pad alone (dB)
     - 3.33
     - 4.79
     - 2.37
   * - loss into the tia (dB)
     - 0.45
     - 0.68
     - 0.33
   * - coupling to both neighbours, share of the wire's capacitance (%)
     - 50
     - 50
     - 50

.. image:: plots/channel_loss.png

Receive TIA and replica
-----------------------

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - budget
   * - input resistance, worst to 1 GHz (ohm)
     - 35.7
     - 49.2
     - 26.2
     - 60 or less
   * - transimpedance (ohm)
     - 218.9
     - 229.4
     - 206.9
     - 200 to 250
   * - bandwidth with a 280 ohm and 150 fF source (GHz)
     - 4.63
     - 4.27
     - 4.92
     -
   * - tia supply current (mA)
     - 2.25
     - 1.47
     - 4.07
     - 2.5 at typ
   * - replica supply current (mA)
     - 0.56
     - 0.37
     - 1.02
     -
   * - output for +1.2 mA and -1.2 mA (mV)
     - 262, 261
     - 274, 273
     - 248, 247
     - 250

The bandwidth budget of 2 GHz is stated with the whole channel in front. A hand run of the tia
behind the 4 mm line and a 200 ohm driver gave 1.96 GHz at typ, 1.63 GHz at slow and 2.24 GHz
at fast, so the budget is not met at typ and slow. The lane's eye at the tia output is the
figure that counts, and it is given in the README.

Slicer
------

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - budget
   * - clock to q at 10 mV (ps)
     - 199
     - 240
     - under 250 at slow
   * - offset at code 0, nominal devices (mV)
     - -1.5
     - -1.5
     -
   * - trim range at code +63 and -63 (mV)
     - 126.8, 127.8
     - 145.8, 137.3
     - 90 or more
   * - largest step between adjacent codes (mV)
     - 6.75
     - 8.25
     - 4 or less

The trim step misses its budget at the binary carry between codes 31 and 32. The step is
measured on nine codes only. The fast corner has not been run.

Offset after trim, with the tia against the replica and mismatch, 30 samples
(``--samples 30``) at each corner: before trim at most 11.6, 10.9 and 12.4 mV at typ, slow
and fast, after trim at most 1.75, 1.25 and 1.75 mV, against the limit of 12 mV.

Clock delay
-----------

The walked code is 8 x coarse + fine with fine codes 0 to 7, 256 codes. Figures from the delay
bench, which walks the coarse code one tap a step on a running clock.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - limit
   * - smallest step (ps)
     - 6.6
     - 3.6
     - 4.4
     - 0 or more
   * - largest step (ps)
     - 15.4
     - 26.9
     - 14.2
     - 20 or less
   * - span (ps)
     - 1952
     - 2740
     - 1433
     - 500 or more
   * - short clk_250 cycles during the walk
     - 0
     - 0
     - 0
     - 0

At slow the coarse taps alternate between about 93 and 79 ps, so some steps across a coarse
boundary exceed 20 ps.

Deserialiser and divider
------------------------

At typ, 38 words of the even and odd deserialisers were compared without error, also with the
bit clock 150 ps later than the divider's clock. The hand-over to clk_250 has 2.4 to 2.6 ns of
setup slack, under the 3 ns budget. The block bench has not been run at slow and fast. In the
lane at slow the deserialiser outputs stop updating (doc/notes/lane.rst), which is open.
