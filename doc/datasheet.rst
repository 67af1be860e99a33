tram-line datasheet
===================

tram-line carries one data bit at 2 Gb/s and its forwarded 1 GHz clock over 4 mm of
interposer wire, from a CMOS inverter driver to two 4-bit deserialiser words and, through the
receive logic, to a 16-bit word at 125 MHz. The slice serves sixteen such bits on one clock
path.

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
deserialiser words, the codes and the divided clocks. The transmit logic (tram_tx) feeds the
transmit die's serialisers. The two sides agree on the transmit mode over a sideband, which
carries tx_mode one way and tx_mode_ack the other and is not part of the slice.

Analog slice
~~~~~~~~~~~~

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

Receive logic
~~~~~~~~~~~~~

tram_rx serves all sixteen bits. Bit b (0 to 15) of the slice connects its q_even[3:0] to
rx_bits[8b+3:8b] and its q_odd[3:0] to rx_bits[8b+7:8b+4], takes its slicer trims from
trim_even[7b+6:7b] and trim_odd[7b+6:7b] and its fine code from fine[4b+3:4b]. coarse drives
the shared sel[4:0].

.. list-table::
   :header-rows: 1

   * - port
     - width
     - direction
     - clock
     - function
   * - clk_250
     - 1
     - in
     - 
     - 250 MHz from the slice's divider, first half of each gearbox
   * - clk_125
     - 1
     - in
     - 
     - 125 MHz word clock from the same divider, for the rest of the logic
   * - ref_clk
     - 1
     - in
     - 
     - reference clock of the receive die, about 10 to 500 MHz, for the clock watchdog only
   * - rst_n
     - 1
     - in
     - asynchronous
     - reset, low active, released through a two-flop synchroniser in each clock domain
   * - rx_bits
     - 128
     - in
     - clk_250
     - deserialiser words of the sixteen bits, q[0] the earliest
   * - rx_word
     - 256
     - out
     - clk_125
     - received word of bit b at [16b+15:16b], word[0] the earliest
   * - trim_even, trim_odd
     - 112 each
     - out
     - clk_125
     - trim of each slicer, seven bits a slicer
   * - fine
     - 64
     - out
     - clk_125
     - fine delay code, four bits a bit
   * - coarse
     - 5
     - out
     - clk_125
     - shared coarse tap, moves at most one tap a word clock
   * - tx_mode
     - 2
     - out
     - clk_125
     - transmit mode requested from the transmit die, to the sideband
   * - tx_mode_ack
     - 1
     - in
     - asynchronous
     - acknowledge from the sideband
   * - reg_en, reg_we
     - 1 each
     - in
     - clk_125
     - register access and write enable
   * - reg_addr
     - 8
     - in
     - clk_125
     - register address
   * - reg_wdata
     - 16
     - in
     - clk_125
     - write data
   * - reg_rdata
     - 16
     - out
     - clk_125
     - read data, two word clocks after reg_en
   * - trained
     - 1
     - out
     - clk_125
     - training finished, user words valid
   * - fault
     - 1
     - out
     - clk_125, ref_clk
     - training stopped, or clk_125 stopped
   * - cause
     - 4
     - out
     - clk_125, ref_clk
     - cause code of the fault

tx_mode_ack passes a two-flop synchroniser on clk_125 before train_seq reads it, so the
sideband may deliver it from any clock. The rx_bits inputs must be held against the clk_250 edge at each bit
(see Deserialiser and word clock).

fault and cause are also driven from ref_clk when clk_125 stops. The register port runs on
clk_125, so cause 1 can then be read only on these two outputs.

Transmit logic
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - width
     - direction
     - clock
     - function
   * - clk
     - 1
     - in
     - 
     - transmit word clock, 125 MHz
   * - rst_n
     - 1
     - in
     - asynchronous
     - reset, low active, released through a two-flop synchroniser
   * - tx_mode
     - 2
     - in
     - clk
     - transmit mode from the sideband
   * - user_word
     - 256
     - in
     - clk
     - user data, bit b at [16b+15:16b]
   * - tx_word
     - 256
     - out
     - clk
     - words to the serialisers, word[0] sent first
   * - tx_oe
     - 1
     - out
     - clk
     - driver enable, low in MODE_IDLE and high in reset
   * - tx_mode_ack
     - 1
     - out
     - clk
     - high while a mode other than MODE_USER is applied

tx_mode passes a two-flop synchroniser on clk, and a new mode is applied only once two
successive synchronised samples agree, so a skew between its two bits never applies a third
mode. tx_word, tx_oe and tx_mode_ack follow a change of tx_mode five transmit word clocks
later.

.. list-table:: tx_mode
   :header-rows: 1

   * - value
     - name
     - transmitter sends
   * - 0
     - MODE_USER
     - user_word
   * - 1
     - MODE_PRBS
     - PRBS7 (x^7 + x^6 + 1), each bit its own phase from seed 7b + 1
   * - 2
     - MODE_IDLE
     - nothing, driver in high impedance
   * - 3
     - MODE_ALIGN
     - 0x0F35 on every bit, whose sixteen rotations all differ

Register map
------------

The registers are 16 bits wide and sit on clk_125. The port (reg_en, reg_we, reg_addr and
reg_wdata) is registered at a rising edge of clk_125. With reg_en high at that edge, reg_we
high writes reg_wdata at the next edge, and reg_we low loads reg_rdata at the next edge, so
read data is valid two word clocks after reg_en and holds until the next read. An unused
address reads 0, and a write to a read-only or unused address is ignored. Every register reads
0 in reset. In the table, b is the bit (0 to 15).

.. list-table::
   :header-rows: 1

   * - address
     - name
     - access
     - content
   * - 0x00
     - control
     - read, write
     - see the control fields below
   * - 0x01
     - status
     - read
     - see the status fields below
   * - 0x02
     - training time
     - read
     - word clocks from reset release or restart to trained or fault, saturating at 0xFFFF
   * - 0x03
     - coarse
     - read, write
     - bits 4:0. A read gives the applied coarse code, a write sets the coarse override
       value
   * - 0x04, 0x05
     - calibration failures
     - read
     - bit b set when offset_cal flagged the even (0x04) or odd (0x05) slicer of bit b, from
       the end of offset_cal until the next calibration starts
   * - 0x06, 0x07
     - moved by eye_centre
     - read
     - bit b set when eye_centre moved the even (0x06) or odd (0x07) slicer of bit b away
       from offset_cal's code
   * - 0x10 + b
     - errors
     - read
     - PRBS7 error count of bit b during the PRBS7 test, saturating at 0xFFFF
   * - 0x20 + b, 0x30 + b
     - trim
     - read, write
     - bits 6:0. A read gives the applied trim of bit b's even (0x20) or odd (0x30) slicer,
       a write sets its override value
   * - 0x40 + b
     - fine
     - read, write
     - bits 3:0. A read gives the applied fine code of bit b, a write sets its override
       value
   * - 0x50 + b, 0x60 + b
     - calibrated trim
     - read
     - bits 6:0, the code that offset_cal found for bit b's even (0x50) or odd (0x60) slicer
   * - 0x70 + b
     - slip
     - read
     - bits 4:0, gearbox slip of bit b (0 to 31)

.. list-table:: control (0x00)
   :header-rows: 1

   * - bits
     - name
     - function
   * - 0
     - restart
     - writing 1 restarts training, for one word clock. Reads 0.
   * - 1
     - override
     - trims, fine codes and the coarse code come from the override values
   * - 2
     - clear
     - writing 1 clears the sixteen error counters, for one word clock. Reads 0.
   * - 3
     - PRBS7 test
     - once trained, asks the transmitter for MODE_PRBS and lets the error counters count
   * - 7:4
     - k
     - acceptance span of offset_cal in codes, 0 for the built-in table
   * - 15:8
     - 
     - read 0

.. list-table:: status (0x01)
   :header-rows: 1

   * - bits
     - name
     - function
   * - 0
     - trained
     - as the trained output
   * - 1
     - fault
     - as the fault output
   * - 7:4
     - state
     - state code of the sequencer (see Training)
   * - 11:8
     - cause
     - cause code (see Cause codes)
   * - 3:2, 15:12
     - 
     - read 0

A write to the control register sets every field at once. A write that restarts training or
clears the counters must therefore carry the override, PRBS7 test and k fields that are to
stay.

Codes
~~~~~

A trim code runs from -63 to 63 and is held in seven bits, bit 6 set for a positive code and
bits 5:0 the magnitude (code -5 is 0x05, code 5 is 0x45). A positive code lowers the slicer's
trip point, so the slicer reads more ones. The walked delay code is 8 x coarse + fine with fine
codes 0 to 7 (256 codes). Fine codes 8 to 15 take a bit one coarse tap further, so a bit whose
window centre lies at walked code c is given the fine code c - 8 x coarse. Deskew sets the
coarse code to the earliest centre divided by 8, so the other bits' centres may lie up to
15 - (earliest centre mod 8) walked codes later, never fewer than 8. Deskew therefore corrects
a spread of the bits' window centres of one coarse tap (the mean coarse tap in Clock delay) in
every case, and a wider spread can stop training with cause 7.

Overrides
~~~~~~~~~

With the override bit set, the trims, fine codes and coarse code come from the override
values. These reset to 0 and are kept over a restart. To hold the trained codes, read them
from 0x03, 0x20 + b, 0x30 + b and 0x40 + b, write them back to the same addresses and only then
set the override bit, to avoid a jump of the trims and fine codes. The coarse code never
jumps. Whatever its source (deskew, an override or the release of one), the applied code
moves one tap every word clock, because the clock of the logic itself runs through the coarse
select.

Training
--------

Training runs by itself from reset release and again after a restart (control bit 0), which also
sets every gearbox back to slip 0. The trained codes hold only near the receive supply and
temperature at which training ran, because the clock path's delay moves with both against the
data path. Training must be restarted after either has moved. Codes trained at typ fail at
1.14 V and 125 C, in a one-off run of the whole transistor lane at tt with the extracted front
end that no bench of the project repeats. Every bench trains at its own corner, so none holds
codes across a change of supply or temperature. It needs the forwarded clock, the sideband and
a running tram_tx on the transmit die. The sequencer passes through the states below in order,
and status bits 7:4 give the state code. Time-outs count word clocks (8 ns) from the start of
each state. A failed step or a time-out moves to FAULT with its cause.

.. list-table::
   :header-rows: 1

   * - state
     - code
     - tx_mode
     - action
     - time-out (word clocks)
     - cause on time-out
   * - RESET
     - 0
     - MODE_USER
     - one word clock after reset release
     -
     -
   * - WAIT
     - 1
     - MODE_USER
     - 16 word clocks
     -
     -
   * - IDLE_REQ
     - 2
     - MODE_IDLE
     - handshake, the transmit driver goes to high impedance
     - 256 for each half
     - 2
   * - OFFSET
     - 3
     - MODE_IDLE
     - offset_cal trims all 32 slicers on the idle line
     - 2048
     - 5
   * - PRBS_REQ
     - 4
     - MODE_PRBS
     - handshake
     - 256 for each half
     - 2
   * - DESKEW
     - 5
     - MODE_PRBS
     - deskew walks the delay code and sets the coarse code and each bit's fine code
     - 8192
     - 8
   * - EYE
     - 6
     - MODE_PRBS
     - eye_centre moves each trim to the middle of its error-free range
     - 2048
     - 9
   * - ALIGN_REQ
     - 7
     - MODE_ALIGN
     - handshake
     - 256 for each half
     - 2
   * - ALIGN
     - 8
     - MODE_ALIGN
     - align slips each gearbox to the boundary of the alignment word
     - 512
     - 10
   * - USER_REQ
     - 9
     - MODE_USER
     - back to MODE_USER
     - 256
     - 2
   * - TRAINED
     - 10
     - MODE_USER, or MODE_PRBS during the PRBS7 test
     - trained high, rx_word carries the user words
     -
     -
   * - FAULT
     - 11
     - as in the state that failed
     - fault high until a restart or reset
     -
     -

Each handshake first sets tx_mode to MODE_USER and waits until tx_mode_ack has been low for 64
word clocks. It then asks for the new mode and waits for tx_mode_ack to rise. Each of the two
halves has its own time-out, and USER_REQ has the first half only. The sideband's round trip
must stay within 60 word clocks. Note that FAULT leaves tx_mode as it was, so after a fault in
DESKEW the transmitter keeps sending PRBS7 until training restarts.

The time spent in each part at slow is given below, from the trace of ``TRAM_TRACE=FILE
python3 -m tests.logic --cases training_slow`` on the link model of the extracted front end
(link cases of the model bench of commit 97ea098, the run that ``make logic-plot`` draws as the
trace of bit 0 in doc/plots/training.png, commit 11fb278). Training takes 86 to 88 us on the
link models of the three corners, against a limit of 100 us (doc/logic.rst, Results).

.. list-table::
   :header-rows: 1

   * - state
     - time (us)
   * - WAIT and the handshake to MODE_IDLE
     - 1.0
   * - OFFSET
     - 13.8
   * - handshake to MODE_PRBS
     - 1.1
   * - DESKEW
     - 58.9
   * - EYE
     - 10.3
   * - handshake to MODE_ALIGN, ALIGN, back to MODE_USER
     - 2.9

When trained rises, the status register reads state 10 and the training time register holds
the word clocks that training took. The codes in use read back at 0x03, 0x20 + b, 0x30 + b and
0x40 + b, offset_cal's own codes at 0x50 + b and 0x60 + b, the slicers that eye_centre moved at
0x06 and 0x07, and each bit's slip at 0x70 + b. After a fault the cause names the step, and for
causes 3 and 4 registers 0x04 and 0x05 name the slicers that failed.

PRBS7 test
~~~~~~~~~~

Once trained, the link can check itself with PRBS7. Setting control bit 3 asks the transmitter
for MODE_PRBS, and each bit's error counter counts while trained and bit 3 are both set. Errors
counted before the transmitter has switched are not link errors, so wait for the sideband's
round trip (the logic bench waits 60 word clocks) and then write bits 3 and 2 together to clear
the counters. The checker predicts each bit from the bits six and seven places before it, so
one wrong bit on the line adds 3 to the count. Clearing bit 3 returns the transmitter to
MODE_USER.

Cause codes
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - cause
     - name
     - raised in
     - meaning
   * - 0
     - CAUSE_NONE
     -
     - no fault
   * - 1
     - CAUSE_NO_CLOCK
     - any state
     - clk_125 stopped for 64 ref_clk cycles. Held until reset, and takes the place of any
       other cause.
   * - 2
     - CAUSE_ACK_TIMEOUT
     - IDLE_REQ, PRBS_REQ, ALIGN_REQ, USER_REQ
     - tx_mode_ack did not stay low for the quiet time, or did not rise after the request
   * - 3
     - CAUSE_CAL_RANGE
     - OFFSET
     - a trim search ended at -63 or 63 with steady decisions at the end code, so the trip
       point lies beyond the trim range
   * - 4
     - CAUSE_CAL_REJECT
     - OFFSET
     - a trim failed the acceptance test, as it will when the transmitter still sends PRBS7
   * - 5
     - CAUSE_CAL_TIMEOUT
     - OFFSET
     - offset_cal time-out
   * - 6
     - CAUSE_NO_WINDOW
     - DESKEW
     - a bit has no complete passing window
   * - 7
     - CAUSE_SKEW_SPREAD
     - DESKEW
     - the window centres spread beyond the fine codes left above the shared coarse code, which
       always reach one coarse tap (Codes)
   * - 8
     - CAUSE_SKEW_TIMEOUT
     - DESKEW
     - deskew time-out
   * - 9
     - CAUSE_EYE_TIMEOUT
     - EYE
     - eye_centre time-out
   * - 10
     - CAUSE_NO_BOUNDARY
     - ALIGN
     - a bit never found the alignment word, or align timed out
   * - 11
     - CAUSE_ALIGN_SPREAD
     - ALIGN
     - the word boundaries spread beyond eight bits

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
front end, where the sum of its bits gives 202.4 mV (the model's trim deck in the CI run of
a7ef659), so the model measures the trim curve at 21 codes and interpolates between them
(doc/model.rst).

Offset
------

The offset bench runs the extracted receive front end with the line in high impedance on each
mismatch sample, in one paused transient that steps the trim code and a bench current into the
tia's input once a clock. The RTL of offset_cal, run in Icarus, chooses the code from that
sample's transistor decisions, and the residual is the sample's trip point at that code. 30
samples a corner, 90 in all, from the CI run of commit df805a2 (extracted front end, with the
parallel fingers of each transistor merged, and each deser4 represented by its input gates).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - budget or limit
   * - offset after trim, worst of the samples that finish (mV)
     - 3.75
     - 5.75
     - 4.75
     - 12 or less
   * - offset after trim, mean magnitude (mV)
     - 1.78
     - 3.46
     - 2.15
     - 
   * - samples that finish
     - 30
     - 21
     - 30
     - 30
   * - offset before trim, worst (mV)
     - 13
     - 13
     - 17.5
     - reported
   * - offset before trim, mean magnitude (mV)
     - 6.5
     - 6.0
     - 9.7
     - 

Before trim the trip point is found to 2 mV, after trim to 0.5 mV. Nine slow samples (6, 10,
11, 12, 13, 19, 23, 26 and 29) stop at the check of the accepted code, because the drawn
slicer keeps more than 1.75 mV of memory near its trip point at slow (doc/notes/slicer.rst).
The merged extraction draws each transistor's width and length errors once for all its fingers,
so the samples differ from those of earlier runs, and which samples stop depends on them, on
the order of the search and on the time steps.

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
     - 4.0
     - 12.2
     - 1.8
     - 0 or more
   * - largest step (ps)
     - 11.5
     - 17.6
     - 8.6
     - 20 or less
   * - span (ps)
     - 2529
     - 3505
     - 1854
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
     - 283.9
     - 211.9
     - 343.6
     - 150 or more
   * - word_retime hold on clk_250 (ps)
     - 359.0
     - 321.8
     - 394.6
     - 150 or more
   * - output masters at the rail before their closing edge (ps)
     - 259.5
     - 181.3
     - 331.2
     - 150 or more
   * - q to the next clk_250 rising edge (ns)
     - 3.137
     - 3.006
     - 3.236
     - more than 3
   * - clk_250 rising edge to q (ns)
     - 0.174
     - 0.252
     - 0.124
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
phases. The neighbours are sources behind 200 ohm launched at the data source's instants, so
they switch ahead of the victim by its driver's delay. Neighbours driven in step with the victim
give a narrower eye, so the eye widths, the statistical eye and the timing margin hold for this
timing only. It runs at each corner on the codes that the logic trained on the model of the same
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
     - 462.1
     - 331.7
     - 548.0
     - 80 or more at slow
   * - eye width at the TIA output (UI)
     - 0.970
     - 0.956
     - 0.976
     - 0.55 or more at slow
   * - energy, data bit plus 1/16 of the clock path (pJ/b)
     - 3.83
     - 3.05
     - 5.40
     - 7 or less at typ
   * - sampling point against the eye centre, even and odd slicer (ps)
     - -7.4, -8.9
     - 8.9, -11.5
     - -13.5, 1.4
     - 
   * - vb's change over the run (mV)
     - -0.100
     - -0.241
     - 0.073
     - 
   * - trained codes of the lane's bit: coarse, fine, trims
     - 12, 2, 0 and 0
     - 3, 7, 0 and 0
     - 5, 5, 0 and 0
     - 
   * - ngspice CPU of the compared run (s)
     - 922
     - 915
     - 989
     - 

Figures from the lane bench of the CI run of commit df805a2, with the receive front end
extracted from its layout (parallel fingers merged) and every other block a schematic with estimated wire loads. The
forwarded clock runs at its period from time zero, and the clock front is settled and preset
before the data starts (doc/notes/clock.rst).


Energy per bit by block
-----------------------

The lane's energy row counts the data bit's supplies and one sixteenth of the clock path's,
from the driver to the deserialisers, over the last PRBS7 period sent. The lane bench does not
split it by block. The table sets the architecture's budget beside what the block benches give
at typ. The other blocks have no energy figure of their own.

.. list-table::
   :header-rows: 1

   * - block
     - budget (pJ/b)
     - block bench at typ
   * - driver and line
     - 0.9
     - 1.52 pJ a rise and fall into the pad alone, about 0.38 pJ/b at PRBS7's 64 transitions
       in 127 bits
   * - tia
     - 1.4
     - 2.43 mA, 1.46 pJ/b at 1.2 V
   * - replica
     - 0.35
     - 0.61 mA, 0.36 pJ/b
   * - slicers
     - 0.2
     -
   * - deserialisers
     - 0.3
     -
   * - fine delay
     - 0.1
     -
   * - clock path
     - 0.25
     -

Error-free figures
------------------

Each figure of zero errors in this datasheet and in the README rests on the count of bits or
words below. Such a count proves no low error rate. Zero errors in N bits bound the rate only
below about 3/N at 95 % confidence, so the 127 bits of a lane corner show a rate below about
2.4e-2 and nothing near 1e-12. The transistor runs hold no random noise either, because
ngspice's devices are silent in transient.

.. list-table::
   :header-rows: 1

   * - figure
     - where
     - corners
     - compared at each corner
     - circuit
   * - PRBS7 errors through pads and channel
     - Lane, README
     - typ, slow, fast
     - 127 bits
     - transistors, extracted front end
   * - wrong deserialiser words
     - Deserialiser and word clock, README
     - typ, slow, fast and both crossed corners
     - 24 words of 4 bits (96 decisions) over the four cases
     - schematic
   * - short clk_250 cycles during the walk
     - Clock delay, README
     - typ, slow, fast and both crossed corners
     - one walk of 31 tap moves
     - schematic
   * - PRBS7 errors after training (cases training_typ, training_slow and training_fast)
     - doc/logic.rst, Results
     - typ, slow, fast
     - at least 128 words of 16 bits on each of the sixteen bits (32768 bits)
     - RTL on the link model
   * - user words after alignment (case user_words_after_alignment)
     - doc/logic.rst, Verification
     - typ, three transmitter phases
     - 96 words of 16 bits on each of the sixteen bits (24576 bits) for each phase
     - RTL on the link model

The link model adds the stated noise and jitter to each decision, so the logic bench's counts
do see random noise, but they are counts of the model and not of transistors.

The timing margin at 1e-12 in the README is not a count. It is the model's estimate from its
statistical eye with both neighbours switching, and it holds only with the noise and jitter
that the model assumes: 1 mV rms of Gaussian noise at the slicer input, 2 ps rms of random
jitter on the clock path, and the duty error of the settled clock measured on the lane's
aperture run (doc/model.rst, Stated noise and jitter).

IBIS and AMI views
------------------

views/tram_line.ibs (IBIS 5.0) describes the die at its pads. It holds two components,
tram_line_tx and tram_line_rx, each with a data pin, a clock pin and its supply and ground,
and with R_pkg, L_pkg and C_pkg at zero. The receive model carries an AMI receiver, which is
views/tram_line_rx.ami with the shared object built from views/tram_line_rx.cpp. Both
files were written by ``python3 -m model.views`` from the model bench of commit 97ea098 at
typ, slow and fast on the extracted front end, with the other cells from their schematics
(``signoff sim -j 1 --out build/views_runs/CORNER signoff/tram_line.toml model --corner
CORNER``, the steps of ``make views``).

.. list-table::
   :header-rows: 1

   * - model
     - type
     - contents
   * - tram_line_tx
     - 3-state
     - C_comp with the driver in high impedance, pull-down, pull-up and ground clamp I-V
       from -1.26 to 2.52 V, ramps into 50 ohm, and rising and falling V-t into 50 ohm to
       ground and to the supply over 1.5 ns
   * - tram_line_rx
     - Input
     - C_comp, one I-V table (GND Clamp) that holds the tia's input termination and the ESD
       diodes, Vinl and Vinh, and the AMI receiver

The three IBIS columns are the project's corners, each on its own die supply. The driver's
min column is therefore its weakest case, and not the lane's slow corner, which puts the
transmit die at 1.26 V. Each pin is at its own bias. The driver's C_comp is its capacitance
at 100 MHz in high impedance. The receiver's C_comp is the die capacitance at the pad, fitted
from 50 MHz to 4 GHz beside the tia's input branch, so it holds the ESD diodes, the tia's input
devices and the wiring but not the termination, which the I-V table and the AMI receiver carry.
The link model's reference manual (Receiver C_comp) gives the fit. Vinl and Vinh
(0.5933 and 0.597 V) are the pad voltages that move the slicer input by the slicer's 10 mV
sensitivity either side of its trip point at typ.

.. list-table::
   :header-rows: 1

   * - column
     - corner
     - process, supply, temperature
     - C_comp, tram_line_tx (fF)
     - C_comp, tram_line_rx (fF)
   * - typ
     - typ
     - tt, 1.2 V, 25 C
     - 137.4
     - 397.6
   * - min
     - slow
     - ss, 1.14 V, 125 C
     - 147.1
     - 389.8
   * - max
     - fast
     - ff, 1.26 V, -40 C
     - 132.0
     - 408.6

AMI receiver
~~~~~~~~~~~~

The receiver is Init-only (Init_Returns_Impulse True, GetWave_Exists False), so it serves
statistical simulation alone. AMI_Init applies the tia's transfer from pad voltage to slicer
input to the channel's impulse response and to every aggressor row, as one pole-zero section
and one pole section, bilinear at the simulator's sample interval. Its output is the slicer
input in volts (the replica output less the tia output), positive for a one. The bit time is
500 ps. The receiver only reports it in its message (``tram_line_rx: tia transfer applied, bit
time 500.000 ps``), because the transfer does not depend on it. A missing parameter, or a
zero or pole that is not positive, makes AMI_Init return 0 with a message that names the four
parameters.

.. list-table::
   :header-rows: 1

   * - parameter
     - usage, type
     - meaning
   * - gain
     - In, Float, one value a corner
     - low-frequency gain from pad voltage to slicer input
   * - zero_hz
     - In, Float, one value a corner
     - zero of the pole-zero section (Hz)
   * - pole1_hz
     - In, Float, one value a corner
     - pole of the pole-zero section (Hz)
   * - pole2_hz
     - In, Float, one value a corner
     - second pole (Hz)

``make ami`` compiles views/tram_line_rx.cpp with g++ (``-O2 -std=c++17 -shared -fPIC``) into
build/views/tram_line_rx.so, copies both view files beside it and runs the tests that load it
through pyibis-ami. build/views then loads in an IBIS-AMI simulator as it is. The [Algorithmic
Model] names the executable for Linux_gcc_64 only. ``make views`` writes both files again from
the model bench at typ, slow and fast, which needs the kit and the ``signoff`` command.

Use in a channel simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

An interposer team uses the views as follows:

#. Place tram_line_tx at the transmit pad and tram_line_rx at the receive pad, with the
   team's own S-parameters or RLGC model of the interposer between them. That netlist must
   hold the pad metal (98 fF in the project's channel model) and the bump, because the views
   stop at the die pad.
#. Drive the neighbours with the same driver model, so the simulator passes their crosstalk
   rows to AMI_Init with the victim's impulse response at the receive pad.
#. Run the statistical flow at 2 Gb/s with the min column for the slow corner, and read the
   eye at the receiver's output.
#. Compare that eye with the specification's limits, at least 80 mV and 0.55 UI at slow. The
   slicer's own sensitivity (10 mV), residual offset (12 mV) and aperture (40 ps) are
   budgeted within that opening.

The README's AMI eye rows compare the same receiver, with the transfer fitted in the lane
bench's own run, against the extracted transistor eye at each corner. The committed parameters
come from the earlier run named above.

Limits of validity
~~~~~~~~~~~~~~~~~~

The views leave out the following:

* the pad metal, the bump and the package
* the wiring of the driver and of pad_esd, which are not drawn and carry estimated wire loads
* the tia's compression. The transfer is fitted to the one-bit pulse of the project's own
  channel at each corner, so a channel that brings a much larger or smaller pulse to the pad
  moves the tia away from the level of the fit.
* noise, jitter and the duty error of the clock path, which the simulator must add if the
  eye is to carry them
* the slicers, the clock path and the training. The sampling instant is set by the logic's
  deskew, not by a clock recovery in the simulator.
* the clock pin's own path. clock_rx shares the receive model because it has the same pad
  and tia, but its clk_buffer is not modelled.
* mismatch, because every table comes from nominal devices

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

The drawn block's own row is its input impedance. The frontend bench drives an ac current into
the tia input of the extracted block alone, with no pad, the slicers held in reset at code 0
and a deser4 on each slicer output, and takes the largest impedance from 10 MHz to 1 GHz at 50
points a decade (``python3 -m tramline.impedance``).

.. list-table:: Input impedance of the extracted front end, ``signoff run signoff/rx_frontend.toml``
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - limit
   * - largest input impedance, 10 MHz to 1 GHz (ohm)
     - 42.5
     - 59.9
     - 31.1
     - at most 60
   * - frequency of the largest impedance
     - 1 GHz
     - 1 GHz
     - 1 GHz
     -
   * - supply current of the block, slicers in reset (mA)
     - 3.08
     - 2.15
     - 5.16
     -

The impedance stays at the tia's low-frequency input resistance (56.9 ohm at slow) up to about
100 MHz and rises above it as the loop gain falls, so the figure sits at the band's upper edge.
At slow it meets the limit by 0.1 ohm.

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
reset_sync, and so is tx_mode_ack, which enters through its synchroniser.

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
   * - reg_en, reg_we, reg_addr, reg_wdata inputs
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

The flow bench (``python3 -m tramline.flow``) runs flow/run.sh in its own run folder with
NUM_CORES=2 unless the caller sets it, reads the final reports and prints the worst setup and
hold slack over both corners, the slack of each corner, and the violations (detailed routing,
unrouted nets, antenna, slew, capacitance and fanout) with their sum. No run has routed yet, so
the bench is not listed in signoff/tram_line.toml and its three rows stand in signoff/pending.
The core is fixed at 1240 um by 1236 um (1.53 mm2), because the floorplan would otherwise be
sized on the netlist before abc's buffers are removed.

The figures below come from the flow bench on commit 94da117 (``NUM_CORES=3 signoff sim
signoff/tram_line.toml flow --corner typ``), stopped in the first pass of detailed routing, and
from ``NUM_CORES=2 flow/run.sh build/flow2`` on commit f999f72, stopped before detailed
routing.
The slack after detailed placement is taken with placement parasitics and ideal clocks, the
later slack with propagated clocks. Every slack is the worst over the slow and fast corners.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - instances after the floorplan, with abc's buffers removed, of which flops
     - 57,649, 7,360
   * - instances and cell area after global routing (mm2)
     - 68,774, 0.98
   * - utilisation of the core after global routing
     - 64 %
   * - worst setup slack after detailed placement, slow (ns)
     - -6.75
   * - worst setup slack after the repair that follows the clock tree (ns)
     - -0.883, 963 late endpoints
   * - the same on f999f72 (ns)
     - -0.027, 3 late endpoints
   * - worst setup slack after the repair that follows global routing (ns)
     - -0.205, 13 late endpoints
   * - the same on f999f72, and its worst hold slack (ns)
     - 0.043, 0.045
   * - worst hold slack after the repair that follows global routing (ns)
     - 0.054
   * - hold buffers inserted after the clock tree
     - 846
   * - CPU from synthesis to the end of global routing (min)
     - 94

Global routing took 60 of those CPU minutes, 868 s in pin access and 413 s in the repair that
follows it, and detailed routing reached 10 % of its first pass 19 minutes after it started on
three threads. The late paths after global routing ran from the register port's write decode
to the override trims, and their registers were moved a word clock earlier in f999f72
(doc/notes/logic.rst). The run of f999f72, resumed from its global routing on two threads
and at the lowest priority beside a CI run for most of the time, reached 40 % of the first pass
of detailed routing after 49 minutes and was stopped.
