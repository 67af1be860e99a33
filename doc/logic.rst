Receive and transmit logic
==========================

The receive logic (tram_rx) takes the deserialiser words of sixteen bits, trains the slicer
trims, the shared coarse delay and each bit's fine delay, aligns the words and hands out one
16-bit word a bit on every word clock. The transmit logic (tram_tx) sends user words, PRBS7,
an alignment word or nothing, as the receiver asks over the sideband. Both are synthesisable
SystemVerilog in rtl/, one module a file, read by Icarus Verilog (``-g2012``) and by Yosys
(``read_slang``). Every flop is reset asynchronously, and each clock domain releases its reset
through its own two-flop synchroniser (reset_sync).

The receive logic runs on clk_125, except the first half of each gearbox (clk_250) and the
clock watchdog (ref_clk). clk_250 and clk_125 come from one divider, so their rising edges
coincide and the gearbox needs no synchroniser between them.

The ports, the register map, the training states and the cause codes are tabulated in the
datasheet (doc/datasheet.rst, sections Interfaces, Register map and Training).

Modules
-------

.. list-table::
   :header-rows: 1

   * - module
     - function
   * - tram_rx
     - receive top level for sixteen bits
   * - gearbox
     - 8:16 for one bit, interleaves the even and odd deserialiser words and selects 16 bits of
       a 48-bit history at a slip of 0 to 31 bits
   * - prbs7_check
     - self-synchronising PRBS7 check (x^7 + x^6 + 1) of one bit, error flag and saturating
       counter
   * - offset_cal
     - trims all 32 slicers at once on the idle line
   * - deskew
     - walks the delay code, records the passing windows and sets the coarse and fine codes
   * - eye_centre
     - moves each trim to the middle of its error-free range
   * - align
     - slips each gearbox to the boundary of the alignment word
   * - train_seq
     - training sequence, tx_mode handshake, time-outs and cause codes
   * - clock_watch
     - raises 'no clock' from ref_clk when clk_125 stops
   * - regs
     - register port
   * - reset_sync
     - reset synchroniser
   * - tram_tx
     - transmit top level, one prbs7_gen a bit, output enable and tx_mode_ack
   * - prbs7_gen
     - PRBS7 of one bit, 16 bits a word clock
   * - tram_pkg
     - package of the tx_mode values, the alignment word, states and cause codes

Training sequence
-----------------

Every change of tx_mode passes through MODE_USER, so an acknowledge left over from the previous
mode is never taken. Before it asks for the next mode, the receiver also waits for tx_mode_ack
to stay low for a quiet time longer than the sideband's round trip, because a sideband that has
not answered yet is low as well. The states, the quiet time and the time-outs are given in the
datasheet.

**offset_cal** starts once tx_mode_ack confirms MODE_IDLE, so the slicers see the idle line.
Each measurement waits 10 word clocks for the new code to pass the deserialisers and the
gearbox, then counts each slicer's ones over 64 words (512 decisions). A successive
approximation over seven bits finds, for every slicer, the last code with fewer than 256 ones.
That code and the next are measured again over 512 words (4096 decisions) each, and the next
code is kept when the two counts add up to fewer than 4096. This picks the code whose trip
point lies nearer the idle level under any symmetric noise, and the longer count resolves a
slicer whose level lies 0.1 mV from the middle of the two codes. The code is accepted when at least 461 of 512 decisions are high k codes above it and at most
51 are high k codes below it. k is the fewest codes that move the trip point at least 2.5 mV
on the model's trim curve of every corner, taken for each code and each side from two tables
in offset_cal (written by scripts/span_table.py from the link cases), and never fewer than 4
below magnitude 16, 3 below 32 and 2 above. The two sides differ where the drawn bank's curve
rises at a carry (code 32 trips above code 31 at typ). A non-zero k in the control register
replaces both tables. A search that ends at -63 or 63 means that the trip point lies beyond the trim range,
and a search that runs off either end counts as such only when the decisions at the end code
are steady (at least 90 % high at -63, at most 10 % high at 63). Live data gives mixed
decisions there, so a transmitter that still sends PRBS7 fails the acceptance test instead.
Calibration takes nine measurements of 64 words and two of 512, each judged a word clock after
its last word, 1721 word clocks in all.

The offset row of the specification is taken at the code that offset_cal finds, and the later
shift by eye_centre is reported apart against the transmit offset of the model. The offset
bench runs this RTL alone through ``tramline.calibration.accepted_code(decide, noise_mv_rms,
seed)``, which answers every query of one slicer (or of up to 32 in ``accepted_codes``) from
the share of high decisions at each code, or from the slicer's margin in mV when a noise is
given, and returns the accepted code with its status (ok, range_end or rejected).

**deskew** first brings the coarse code back to 0 one tap every four word clocks (after a
restart it still holds the trained tap), then walks the 256 walked codes one code at a time,
so the coarse tap moves one tap a step. At each code it waits 10 word clocks and checks 16 words
of PRBS7 on every bit. Sixteen words hold 128 decisions of each slicer, and because the period of
127 bits is odd, each slicer then meets every pattern of the sequence once. A
window is a run of passing codes with a failing code on each side. Every complete window of
every bit is recorded (six a bit at most, which covers 5.5 UI at slow). Each recorded centre is
then taken in turn as a reference, every bit takes its window centre nearest that reference,
and the set with the smallest spread is kept. Each reference takes six word clocks, and an
empty window slot two. The coarse code is the earliest centre divided by
8, and each bit gets the fine code of its own centre. A bit with no complete window, or a
spread that needs a fine code above 15, stops training. The coarse code then walks back from
31 one tap every four word clocks. Deskew therefore corrects a spread of the bits' window
centres of one coarse tap (the mean coarse tap in the datasheet's Clock delay) in every case,
and up to 15 fine codes only when the earliest centre sits at the start of its tap. A wider
spread can stop training with cause 7.

**eye_centre** runs with PRBS7 on the even slicers first and then on the odd ones, so each
error belongs to one slicer. For each side it first tries code 63 (or -63). If that code gives
no error the edge lies beyond the trim range. Otherwise seven steps of bisection between the
calibrated code and the end find the last error-free code and the failing code next to it,
and the edge is taken between the two. A trim is moved only when both edges were found, to
the code whose trip point lies nearest the middle of the two edges. Otherwise the code from
offset_cal stays, because a middle taken between clipped ends would discard the offset
correction. The trip points come from a table of the model's typical trim curve, one entry
for each code in 0.25 mV, because the two sides of the curve differ and its steps next to
code 0 range from 0.9 to 6.1 mV. At slow the curve lies up to 46 mV further out on the side
of negative codes, so the middle found there is only as good as that table. Each measurement
waits 10 word clocks and checks 16 words, as deskew does. eye_centre takes 32 measurements,
then for the even slicers and again for the odd ones six word clocks a slicer for the middle
levels and a scan of 127 codes.

**align** asks for MODE_ALIGN and compares each bit's word with 0x0F35 for four words after a
settling time of three. Every bit that does not match slips by one bit and tries again, for
sixteen rounds. Bits whose boundary wrapped past the word are then moved one word later (slip
plus 16) when the slips of the sixteen bits span more than eight, so all sixteen words come
from the same transmit word. A bit that never matches, or slips that still span more than
eight, stop training.

Clock watchdog
--------------

clock_watch divides clk_125 by 16, so that a slow reference clock still sees every change,
resynchronises it to ref_clk and raises 'no clock' when it has not changed for a fixed count of
ref_clk cycles (50 MHz in the bench). Its fault is held until reset and overrides the
sequencer's cause.

Link model
----------

The cocotb bench closes the training loops around the model's link model (model/link.py).
For each bit and slicer it gives the decision for the transmitted bits, trim, walked code and
fine code, with the stated noise and jitter and the crosstalk of both neighbours, and groups
the decisions into deserialiser words with the word latency of each fine code. The line sits
at the idle level while the driver is off. It reads one JSON file a corner and fails on a
missing, unknown or garbled field. Signs are those of the slicer input (positive for a one).
trim_mv is the shift of the trip point, which falls as the code rises, and a file whose
trim_mv rises is refused.

The bench reads tests/cases/link_typ.json, link_slow.json and link_fast.json, which the model
bench writes at each corner from the extracted front end and the other cells' schematics, and
``make link-cases`` copies. Training times from them are figures of the model, not of the
transistors.

Verification
------------

``python3 -m tests.logic`` (or ``make logic``) builds the RTL in Icarus and runs every case
below in one cocotb run, then the reset test. It prints each case's figures, ``failures =``
and ``cases =``, and exits non-zero when a case cannot run. ``python3 -m tests.logic --corner
typ --params FILE`` trains once on the given parameters and prints ``training_us =``. The
sideband delays tx_mode and tx_mode_ack by 16 word clocks each, and all seeds are fixed.

.. list-table::
   :header-rows: 1

   * - case
     - what it shows
   * - training_typ, training_slow, training_fast
     - training within 100 us, the coarse code never moving more than one tap at once, the
       acceptance codes of every slicer at least 2.5 mV from its calibrated code on that
       corner's trim curve, then 128 words of PRBS7 without error
   * - calibration_out_of_range
     - a slicer offset half the trim range beyond its reach ends at code 63 and stops
       training with cause 3
   * - transmitter_stuck
     - a transmitter that stays in PRBS7 never drops tx_mode_ack: cause 2
   * - transmitter_ignores_mode
     - a transmitter that acknowledges MODE_IDLE but keeps sending PRBS7 fails the acceptance
       test: cause 4
   * - no_forwarded_clock
     - with no clock from the start, and with the clock stopped after 20 us: cause 1
   * - transmit_offset
     - an eye centred 35 mV above the idle level, slicers without offset and a half height
       that keeps both edges within the trim's reach; every trim moves by 35 mV within 5 mV
   * - window_near_span_end
     - at fast, a data crossing at walked code 240 leaves a window cut by the end of the span;
       the chosen codes lie below it and sample within 100 ps of the eye centre
   * - windows_one_ui_apart
     - half of the bits pass at code 0, the other half cross at code 2; one window a bit is
       chosen and the walked codes lie within 8 of each other
   * - trim_clipped_one_edge
     - a slicer at 60 mV, whose trim reaches down to -80 mV, in an eye of about +-97 mV at
       the even slicers finds one edge only and keeps offset_cal's code
   * - user_words_after_alignment
     - random user words compared on all sixteen bits after training, with the transmitter
       started 0, 5 and 11 bits and three clock phases apart
   * - offset_cal_noise
     - slicers 0.2 mV either side of the idle level with 1 mV rms of noise on the typical trim
       curve, four runs of 32 slicers, none rejected and every residual within 1.5 mV
   * - register_access
     - status, training time, override and read-back of codes, error counters with the
       clock at a crossing, clearing, an unused address, and a restart that trains again
   * - reset_test
     - Icarus alone: no output of tram_rx or tram_tx is x or z in reset before any clock
       edge, with clocks running, after release and with the word clock stopped

Results
-------

Figures from the whole logic bench (``python3 -m tests.logic`` on commit 11fb278), on the link
model with the model bench's parameters of each corner on the extracted front end (model, not
transistors).

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
     - limit
   * - training time from reset release (us)
     - 86.69
     - 88.01
     - 86.41
     - 100
   * - PRBS7 errors in 128 words after training, sixteen bits
     - 0
     - 0
     - 0
     -

The datasheet (Training) divides the training time at slow by state, from the trace of the
training_slow case.

On the model's parameters of the extracted front end (model bench of commit 97ea098) the bench
runs 15 cases. Fourteen pass, and transmit_offset is a listed miss in signoff/pending by
0.09 mV (one slicer shifted 40.09 mV against 35 +- 5 mV, 37.00 mV on average). On the earlier
link cases of the schematic front end it passed at 38.56 mV at most once the sideband
synchroniser moved training by two word clocks, which shows how close the choice between the
training windows is (doc/notes/logic.rst).

.. image:: plots/training.png
