Model bench
===========

The model bench (``python3 -m model``) and its reference are described in the link model's
reference manual. This note keeps the failures met while it was built, each with its cause
and fix, and the findings on other blocks that its runs showed.

Design failures
---------------

The data-path run stopped with "timestep too small" on the driver's supply at 47 ns, the first
neighbour pulse after 13 ns of quiet line. The run with trapezoidal integration failed with and
without an operating point. The deck now uses gear integration, which passes at every corner.

The first trim deck placed 127 slicers, one a code, and let ngspice find their operating point.
Dynamic gmin stepping took about three CPU minutes at slow before the first evaluation. The deck
now starts from rest (uic) and settles for 1 ns with the clock low.

The full parallel bisection of 127 codes, 9 evaluations each, then took 425 CPU s at slow (hand
run ``build/dev/model``, schematic), more than the bench's whole budget. The bench now bisects
the single-bit codes (0, +-1 ... +-32) and eight check codes, 21 front ends in one transient
(40 to 47 CPU s at slow), and composes every other code from its bits' shifts.

The first trim deck also drove the slicer's inp from an ideal source above a shared replica and
its inn from the replica itself. Code 0 then read -3.8 mV in one run and +2.9 mV in another,
because each slicer's kickback reached only the inn side. Each code now has its own front end as
rx_frontend places it (tia on inn, replica with its decoupling on inp), the tia driven by a bench
current, and the trip point is read at the slicer's own inputs.

The trim deck first clocked eight slicers from one kit inverter. At slow, code 0 then tripped at
39.4 mV in a group of eight and at 16.3 mV in a group of five, the check codes missed the sum of
their bits by 25 mV, and the logic's offset_cal rejected the trims of the resulting link model at
slow and fast. The slower clock edge of the larger group moved the trip point. Each slicer now
has its own clock split as rx_bit has (sg13g2_inv_4 and sg13g2_inv_8) with 15 fF for the
deserialiser's clock input, and code 0 trips at 10.8 mV in every position at slow.

ngspice prints values of an ac plot as real and imaginary parts, so the capacitance figures came
out as "9.78e-14,0". The reader takes the real part and fails if the imaginary one is not zero.

tramline.wrdata requires a time scale, so ac and dc tables are read by model.columns, which takes
any scale and fails on a short row, a non-number or a repeated name.

The AMI eye first came out 30 % below the statistical eye at typ (319 against 459 mV). The tia's
transfer had been taken with the line driven low, where the tia sinks about 1.2 mA and its gain
from pad to slicer input is 4.0 instead of 5.5 at its quiescent point. With the transfer of a
second front end at rest the AMI eye was still 14 % low (384 against 444 mV) and 11 % narrow. The
pad-voltage pulses carried the run's slow creep after the PRBS part (about 1 mV in 7 ns), which
the tia's gain turned into a ramp of ISI taps over 14 UI. Each pulse now has a straight baseline
fitted over the 2.5 UI before it, and the transfer is fitted on the victim's pulses themselves
(pad voltage in, slicer input out), starting from the small-signal fit. The AMI eye is now within
1 % of the statistical one at every corner.

The FFT of S21 first disagreed with the channel's pulse by 1.8 % at typ. The ac run stopped at
40 GHz, so the 30 ps edges of the pulse were sampled every 12.5 ps. It now runs to 100 GHz
(5001 points), and the agreement is 0.2 to 0.3 %.

delay_coarse's output was still at an arbitrary tap 3 ns into a short run, because its select
flops are clocked from its own output. The tap delays are read at the line's own nodes (u0 to
u31), which the select does not touch, and the spine is driven by a kit buffer as in
rx_clock's clock_spines.

The lane's aperture run failed once with "unknown subckt word_retime": the bench's cell list must
name every leaf cell that the lane includes, word_retime too.

The lane's aperture run cost 187 CPU s at slow with 52 bits. The bench runs it with 38 bits whose
transitions slide 14 ps a bit (89 to 134 CPU s at slow on a loaded machine), which keeps the whole
bench under 300 CPU s at slow (273 s in the final run).

The clock latency at code 0 first read 998 ps at typ and 1609 ps at fast. The tia inverts the
forwarded clock, so the squared clock's rising edge follows the driver's falling input edge, and
the first stage had been timed from the rising one. At typ that stage is 542 ps from the falling
edge, and the rising edge 39 ps before it belonged to the cycle before. The stages are now timed
from the falling edge and the UI is added, which gives 2000 ps at typ and 1610 ps at fast.

Findings on other blocks
------------------------

These are results of the model bench's own runs of the final code (``signoff sim`` of the model
bench at each corner, schematic with estimated wire loads). They are not fixed here.

The front end trips about 10 mV from the replica level at code 0 (9.7 mV at typ, 10.5 mV at slow),
and with the driver in high impedance the tia output sits about 20 mV below the replica
(idle_mv 20.7 mV at typ and 19.1 mV at slow). Both are systematic, so they use trim range that the
plan gives to mismatch.

At 1 GHz inside the front end the trim shifts the trip point by +105.9 and -129.9 mV at codes
-63 and +63 at typ, by +221.0 and -130.2 mV at slow and by +111.4 and -137.8 mV at fast. At typ
and slow the bits add up to within 1 mV at every check code except the largest negative ones,
where the shift falls short of the sum by 24 mV at -63 (typ) and by 14 to 24 mV at -31, -47 and
-63 (slow). At fast the small codes are far from binary. The trip points are -0.6, 1.4, 4.9, 17.2
and 19.3 mV at codes 0, -1, -2, -3 and -4, the same in every position of the deck (a hand run
with each code repeated, ``build/dev/model``), so the step from -2 to -3 is 12.3 mV against the
plan's 4 mV. The logic's offset_cal rejects the trims of that link model (cause 'trim
rejected'), so training at fast does not finish.

The eye centre with PRBS7 running lies 47.8 mV from the replica at slow, above the 35 mV that the
plan gives the transmit offset.

The duty error at the slicers on the lane's aperture run is -11.8 ps at typ and -48.4 ps at slow
(the odd clock edge earlier than half a period after the even one). The run is 22 ns long, much
shorter than the duty corrector's settling, so this is the lane's duty after its preset, not the
corrector's settled value. The model's margin includes it as measured.
