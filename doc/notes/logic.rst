Logic
=====

Design notes of the receive and transmit logic and of its cocotb bench, whose reference is
the page Receive and transmit logic.

Settling time shorter than the word path
----------------------------------------

In the first run of the transmit_offset case (``python3 -m tests.logic --cases
transmit_offset``, typ, link model on the hand-entered case) eye_centre moved the trims by
6.6 to 42.8 mV against the 35 mV in the link model. Its edge searches found an error 41 mV
inside an eye that was open to 104 mV. The errors of the previous trial code (code -63, far
outside the eye) still reached the PRBS7 check six word clocks after the code changed, and the
error window opened after a settling time of six. The path is the slicer decision, the
deserialiser word, the two clk_250 registers and the word register of the gearbox, and the
checker's own register. deskew and offset_cal had the same margin. The settling time was set
to 10 word clocks in offset_cal, deskew and eye_centre. The shifts are now 33.6 to 37.4 mV,
and training took 62 to 63 us instead of 53 us.

Restart with the words still aligned
------------------------------------

A restart from the control register after a whole training stopped in offset_cal with cause 3
(register_access case, typ, link model on the hand-entered case). offset_cal counts the even
slicer at the even places of the word and the odd slicer at the odd places, which holds only
at slip 0. The slips of the last alignment (11 bits in that run) stayed, so each trim was
searched on the other slicer's decisions and ran to the end of its range. A restart now
clears the slips in align before offset_cal starts, and the case trains twice.

The same restart also set the coarse code from its trained tap straight to 0 when deskew
started, a jump of up to 31 taps on the path that clocks the logic itself, and a coarse
override jumped the same way. deskew now walks the coarse code back to 0 one tap every four
word clocks before its walk, and tram_rx moves the applied coarse code one tap every word clock
towards its source. The bench counts every change of the coarse code by more than one tap
(none in any case, override and restart included).

Acknowledge taken before the sideband answered
----------------------------------------------

Run alone (``python3 -m tests.logic --cases transmitter_stuck``, typ, link model on the
hand-entered case), the case with a transmitter stuck in PRBS7 ended with cause 4 instead of
cause 2, while it passed in the whole run after other cases. train_seq asked for MODE_IDLE as
soon as tx_mode_ack was low, and after reset the sideband is low for a round trip before the
transmitter's first answer arrives. The sequencer then took the stuck transmitter's high
acknowledge as the answer to MODE_IDLE and calibrated on live data. tx_mode_ack must now stay
low for 64 word clocks, longer than the round trip, before the next mode is asked for. The
bench also holds reset for 400 ns, so the sideband starts empty whatever case ran before.
Training takes about 2 us longer.

Slow simulation in Icarus
-------------------------

A hand run of the bench's top level in vvp alone, with random deserialiser words, took about
18 CPU seconds for 60 us. The time went to always_comb blocks that read a variable they also
write, such as a running minimum or a shift register built in a loop (prbs7_gen's sixteen
bits, the minima and maxima of align and deskew), and to loops inside clocked blocks that run
on every clk_250 edge. PRBS7 bits are now computed from the state alone (an exclusive-or of
constant taps a bit), minima and maxima are taken in functions or in the clocked blocks, and
the gearbox interleaves its bits with a plain assignment. The same 60 us then took 3 s, and a
whole training case takes about 7 CPU seconds with the link model.

Bench: two benches in one case
------------------------------

Cases that train more than once (user_words_after_alignment, offset_cal_noise,
no_forwarded_clock) started a new bench while the clocks and the rx_bits driver of the
previous one still ran, and the transmit buffer of the first overflowed after 131 us. Each
bench now stops its own tasks before the next one starts.

Bench: reference of the eye centre
----------------------------------

The R2 and S2 cases first measured the sampling point against the peak of the pulse, which
lies at the end of the bit for the single-pole pulses of the hand-entered cases, and read
150 to 165 ps although training sat in the middle of the eye. The reference is now the middle
of the instants at which the pulse alone leaves a tenth of its best eye height, and the
trained sampling points read 4 and 8 ps from it.

Cases on the model's own parameters
-----------------------------------

The bench first ran on link parameters entered by hand from the first lane's figures. It now
reads the files that the model bench writes at each corner (tests/cases/link_*.json, copied by
``make link-cases`` from ``make views``), and three cases miss on them. They stay in as listed
misses and stand in signoff/pending under logic_bench.

- transmitter_ignores_mode: the transmitter that acknowledges and keeps sending PRBS7 still
  ends in a fault, but offset_cal's search runs to the end of the measured trim range (cause
  'trim range end') before its acceptance test can reject a code (cause 'trim rejected').
- transmit_offset: at typ the eye is about 445 mV tall, wider than the measured trim's reach
  (115 and 140 mV either side), so eye_centre finds both edges only for some slicers and keeps
  offset_cal's code for the rest (shift 0 mV, mean 36.3 mV against the 35 mV offset).
- offset_cal_noise: the worst residual of 128 slicers at +-0.2 mV with 1 mV rms of noise is
  1.58 mV against the case's 1.5 mV, on the measured curve near code 0.

Three bench errors were found on the way and corrected. The residual of trim_clipped_one_edge
and offset_cal_noise left out the idle line's level (about 20 mV below the replica on the
model's parameters, 0 on the hand-entered ones), against which offset_cal balances each
slicer. calibration_out_of_range used a fixed 150 mV offset, which is inside the measured trim
range once the idle level is counted, so the offset is now half the range beyond its reach.
trim_clipped_one_edge asserted that no slicer moved, where on the measured curve other slicers
find both edges and move as the rule allows; it now checks the clipped slicer alone.

Shared build folder
-------------------

The cocotb runs first compiled the RTL into build/logic, which every bench shared. Samples of
the offset bench and the model benches of three corners then raced to build it after an RTL
change. Each run now builds in its own run folder ($SIGNOFF_DIR) when signoff starts it.
