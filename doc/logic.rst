Receive logic
=============

The receive logic is not built yet. This page holds the rules that it must follow, so
that they are fixed before the RTL is written. It is synthesisable SystemVerilog in rtl/,
one module a file, on the 125 MHz word clock for sixteen bits. Reset is asserted
asynchronously and released synchronously.

Modules
-------

.. list-table::
   :header-rows: 1

   * - module
     - function
   * - tram_rx
     - top level for sixteen bits: deserialiser words in, 16-bit words out, trims, fine and
       coarse codes, tx_mode and its acknowledge, register port, trained, fault, cause
   * - gearbox
     - 8:16 at 250 MHz for each bit, word alignment by bit slip
   * - prbs7_check
     - self-seeding PRBS7 checker with an error counter for each bit
   * - prbs7_gen
     - transmit side, with the output enable and the tx_mode acknowledge
   * - offset_cal
     - all 32 slicers at once with the transmitter in high impedance, binary search of each
       trim on the ones count over 64 words
   * - deskew
     - walks the delay code with PRBS7 one tap at a time and sets the shared coarse code and
       each bit's fine code
   * - eye_centre
     - moves each slicer's trim to the edges of its error-free range and sets it midway
   * - align
     - finds the word boundary of each bit
   * - train_seq
     - reset release, word clock, offset_cal, deskew, eye_centre, align, trained; each state
       has a time-out and sets fault with a cause code
   * - clock_watch
     - on the receive die's reference clock, raises fault with the cause 'no clock' when
       clk_125 stops
   * - regs
     - control, status, cause, error counters, code read-back and override

Sequencing rules
----------------

Offset calibration starts only after tx_mode_ack confirms that the driver is in high
impedance. A trim is accepted when at least 90 % of the slicer's decisions are high two
trim steps above it and at most 10 % are high two steps below it. A strict "stuck"
test fails healthy slicers, because 1 mV rms of input noise against a 1.43 mV step turns
about 1.6 % of decisions at the nearer acceptance point. A search that ends at either end
of the trim range is a calibration failure.

Deskew records every complete passing window of every bit, a window being a run of
passing codes with a failing code on each side. It then chooses one window a bit so that
the window centres lie closest together, sets the shared coarse code from them and gives
each bit the fine code of its own centre. Taking each bit's first window can place two
bits a whole UI apart when one bit's window starts at code 0. The walked span must exceed
one UI plus the widest eye plus the largest bit-to-bit skew.

Eye centring changes a slicer's trim only when it found errors at both edges of the
error-free range. If either edge lies beyond the trim range, the code from offset_cal is
kept. A midpoint between two clipped ends would discard the offset correction.

Word alignment follows eye centring. A tx_mode value makes the transmitter send a word
with a unique boundary, and each gearbox slips one bit at a time until it sees that word,
within a time-out. PRBS7 alone cannot find the boundary, because a self-seeding checker
reports no error at any slip.

The offset figure of the specification is taken at the trim code that the whole training
sequence leaves, not at the code of the offset search alone.
