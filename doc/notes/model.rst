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

When rx_bit took clock_split, the trim deck first hung the 21 splits on the shared clock_fan
node. Every code at slow then gave one decision over the whole window
(``signoff sim -j 1 --out build/chk/trim_slow signoff/tram_line.toml trim --corner slow``). In a
hand run of that deck clock_fan rose to 0.5 V only, because each split's pass gate connects its
input to clkb_mid, which the split's cross-coupled pair holds at the old level until the first
inverter switches, so 21 splits fought one kit inverter. In rx_bit each split has delay_fine's
output inverter to itself. The deck now gives each slicer a kit inverter pair (sg13g2_inv_4 and
sg13g2_inv_8) ahead of its clock_split, with 55 fF on clkb for the odd slicer and deserialiser,
and the same command resolves every code at slow (range 158.6 mV, step 5.1 mV).

The trim curve still disagreed with the slicer bench at slow (+131.5 and 214.4 mV at codes +63
and -63 against 142.8 and 141.3 mV). The run from rest was the cause. The bias dividers of the
replica and the tia settle over tens of ns, so at slow the replica's output was 413 mV at the
first decision and still rising by 0.7 mV a ns at the last, about 35 mV below its operating point
of 568 mV. Code 0 saw -111 mV at its first decision, so every code took its first step upwards
and could then reach only levels above the straight guess. The positive codes ended on the guess
itself (-2.1 mV a code), which is why their check codes matched the sum of their bits. At the low
common mode the slicer at code -63 never resolved, every decision read as a zero, and the partial
first step kept the level clear of the window's edge, so it was not flagged. The operating point
is now solved with each level held at its guess, starting from nodesets taken from the same front
ends without slicers, and a code is flagged whenever every decision moved its level the same way.

At slow the latch at code -63 splits only as the clock falls, 530 to 600 ps after the source
edge (hand run ``build/dev/trimcurve/hand1``, levels held, schematic), and q then settles through
the keeper over most of a period. Held at one level, q kept its previous decision from 108 to
117 mV, so the bisection's answer depended on its own history. q and qb are now cleared by a
bench switch before every evaluation, so every decision starts from a low q as in the slicer
bench.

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

The trim curve of the fixed deck (``signoff sim build/dev/lead2.toml trim --corner typ``, and
likewise at slow and fast, schematic with estimated wire loads) is given below as the trip point
moved by each single code against code 0.

=====  =========  =========  =========
Code   typ (mV)   slow (mV)  fast (mV)
=====  =========  =========  =========
-63    115.2      none       124.5
-32    78.2       84.4       84.5
-31    76.5       81.8       82.8
-1     3.7        3.7        4.0
+1     -0.9       -0.7       -0.5
+31    -78.8      -81.4      -84.9
+32    -82.6      -85.1      -88.0
+63    -140.1     -142.7     -150.2
=====  =========  =========  =========

The positive side agrees with the slicer bench at slow (-142.7 against -141.3 mV at +63 and
-85.1 against -87.0 mV at +32, where the bench reads -1.5 mV at code 0). The negative side does
not, because the slicer bench holds the input common mode at 600 mV and splits the offset between
inp and inn, while in rx_frontend inp stays at the replica level (568 mV at slow) and only inn
moves. The negative codes load drain_p, whose discharge is set by inp, so they move the trip point
less in the front end (84.4 against 90.3 mV at -32 at slow).

The bits do not add at any corner. With the trim capacitance on one drain the shift grows more
slowly than the capacitance, so code 63 moves the trip point by 115.2 mV at typ against 178.9 mV
for the sum of its bits, and the composed curve has steps of up to 62 mV. The slicer bench shows
the same with ideal inputs at slow (87.0 mV at code 32, 83.3 mV at code 31 and 141.3 mV at code
63). The model's trim curve, built as the sum of the single-bit shifts, is therefore wrong by up
to 66 mV away from the measured codes. This is not fixed.

At slow the slicer at code -63 gives no clean one within a period from a low q at any level of the
window (up to 232 mV), so the trim bench fails at slow with code -63 unresolved. The slicer bench
reads q 500 ps after the clock edge from a single evaluation. At 600 mV common mode and code -63
the latch resolves 454 to 524 ps after the edge for inputs of 130 to 150 mV (hand run, ideal
inputs), so the bench's trim_neg of 141.3 mV at slow lies where the read time and the resolution
time meet.

The slicer's input pair was then lengthened to 0.3 um, which raises its current at the low common
mode (slicer note, Low common mode and cold). With that cell the trim deck resolves every code at
slow (``signoff sim signoff/tram_line.toml trim --corner slow``, schematic with estimated wire
loads): unresolved_codes is 0, the range is 144.9 mV at code -63 and 155.0 mV at code +63, and
the composed curve's largest step is 4.54 mV. The figures above are those of the earlier slicer.

The eye centre with PRBS7 running lies 47.8 mV from the replica at slow, above the 35 mV that the
plan gives the transmit offset.

The duty error at the slicers on the lane's aperture run is -11.8 ps at typ and -48.4 ps at slow
(the odd clock edge earlier than half a period after the even one). The run is 22 ns long, much
shorter than the duty corrector's settling, so this is the lane's duty after its preset, not the
corrector's settled value. The model's margin includes it as measured.

Trim curve composed from single bits
------------------------------------

The first trim curve was the sum of each code's single-bit shifts. Once the trim deck started
from the front end's operating point, the codes measured as checks lay up to 66 mV from that
sum (typ, code -63), and offset_cal's training at fast was rejected on the composed curve. The
bank's larger capacitor groups weigh less than their count once several are enabled, so the
curve is now interpolated between the measured codes (0, +-1, +-2, +-3, +-4, +-8, +-16, +-31,
+-32, +-47 and +-63), and a code that gave one answer over the whole window is left out. With
it the logic trained at typ, slow and fast in the model and lane benches.

Receiver C_comp on the extracted front end
------------------------------------------

``make views`` on commit 1126418 (model bench on the extracted front end at each corner) wrote a
receiver C_comp of -72.3, -37.5 and -33.7 fF at typ, min and max, where the schematic front end
had given 71.2, 67.6 and 133.5 fF. The bench takes C_comp from the imaginary part of the pad's
admittance at 100 MHz. Behind the shunt-feedback tia that admittance is about G(1 - jw tau) plus
the pad's own jwC, because the tia's input impedance rises as its loop gain falls, so the bench
reads C less G tau. With G near 1/50 ohm, a tau of about 14 ps already cancels the pad, and the
extracted wiring lowers the tia's loop bandwidth enough to turn the sum negative. The figure is
an effective capacitance at low frequency and is no IBIS die capacitance.

The bench now fits the admittance from 50 MHz to 4 GHz with the pad capacitance beside the
tia's input branch (link model reference manual, Receiver C_comp). With a resistance and an
inductance alone in the branch the fit missed by 5.6 % of |Y| at 4 GHz and gave 625 fF at typ.
A conductance across the inductance brought the worst error to 0.09 %. In a hand run of the
same deck carried on to 100 GHz at typ, the susceptance over 2 pi f reaches 388 fF at 20 GHz and
397 to 399 fF from 40 GHz up, where the branch no longer matters, against the fitted 397.6 fF.
The model bench of commit 97ea098 (``signoff sim -j 1 --out build/views_runs/CORNER
signoff/tram_line.toml model --corner CORNER``, typ and slow together, then fast) fitted 397.6,
389.8 and 408.6 fF at typ, min and max with a worst error of 0.09 %, and views/ and the link
cases were written from it.

Trim curve on the extracted front end
-------------------------------------

The same runs (model bench of commit 97ea098) give trim curves that do not fall at every step
(trim_monotonic_errors 2, 16 and 1 at typ, slow and fast). Every one of them lies between two
measured codes, so it is a step of the measured trip points and not of the interpolation.

=========  =========  =========  =========
Code       typ (mV)   slow (mV)  fast (mV)
=========  =========  =========  =========
-47        101.1      76.9       96.8
-32        72.7       91.3       76.4
-31        80.4       89.4       74.4
+31        -59.9      -91.1      -66.2
+32        -57.4      -64.4      -64.4
=========  =========  =========  =========

The single bit 32 moves the trip point less than bits 1 to 16 together (code 31) on both sides
at typ and on the positive side at every corner. At slow code -47 also lies 14.3 mV below code
-32, where the drawn slicer is known to decide slowly near its trip point (slicer notes, third
attempt at slow). The bank's weights were chosen on the schematic, where a larger group weighs
more than its count of units: bit 5 holds 28.5 units against 29.7 in bits 0 to 4 together
(slicer notes). On the extracted block that choice leaves code 32 short of code 31. Weights
chosen again on the extracted cell would remove the rising steps, and that was not done. The
logic's acceptance test had assumed a falling curve, and it now takes its spans from the
measured curves (logic notes, Trim rejected at a rising step of the trim curve).
