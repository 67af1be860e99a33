Link model
==========

The link model describes one tram-line data bit, and the fifteen bits beside it, from the
transmit driver's input to the slicer decision. It is built at each corner from short
transistor benches of the project's own cells and channel, so every figure of the model comes
from the extracted receive front end and the other cells' schematics (estimated wire loads)
through the model, and none is typed in by hand except the stated noise and jitter.

The model bench is the command bench ``model`` (``python3 -m model``). At each corner it runs
the block benches below in ``$SIGNOFF_DIR``, builds the statistical eye of all sixteen bits,
writes the link model's parameter file, writes and parses the corner's IBIS tables, and builds
and runs the AMI receiver through pyibis-ami. It then trains the logic in cocotb on that
parameter file (``python3 -m tests.logic --corner CORNER --params FILE``) and passes on its
training_us. It exits non-zero when a simulation fails or a result can't be read. A training
that fails is the logic's result, so it leaves training_us unprinted and the bench's own
figures standing. The lane bench calls ``model.__main__.run`` for the same block benches and
eyes.

Block benches
-------------

Every deck includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs one ngspice thread and
prints its CPU seconds in the bench's log.

.. list-table::
   :header-rows: 1

   * - run
     - circuit
     - result
   * - pin_iv
     - tx_driver with pad_esd pulling up, pulling down and in high impedance, and pad_esd with
       rx_frontend, the pad swept from -1.4 to 2.6 V
     - driver and receiver I-V tables
   * - driver_vt
     - tx_driver and pad_esd into 50 ohm to ground and to the supply, input from a kit inverter
     - V-t tables and ramps
   * - pin_capacitance
     - both pins at their own bias, AC from 10 MHz to 4 GHz at ten points a decade
     - C_comp of the driver at 100 MHz, the receiver's admittance and its pad fit
   * - channel_ac, channel_pulse
     - six copies of the interposer, one port driven from 50 ohm in each and the others in 50 ohm,
       and a one-UI pulse in the time domain
     - six-port S-parameters (Touchstone in ``interposer.s6p``) and the FFT check
   * - data_path
     - tx_driver on vdd_tx, interposer, pad_esd and rx_frontend with its slicers in reset,
       neighbours as bench sources behind 200 ohm ending in 50 ohm, as in the lane
     - PRBS7 eye, steady levels, pulse responses of the victim and of each neighbour
   * - small_signal
     - the data path held low, and a second front end at its quiescent point
     - output noise at the slicer input (.noise), the tia transfer from pad to slicer input
   * - trim_curve
     - 21 rx_frontend instances, each with its own clock split, the even slicer at the code
       and the odd one at code 0 on clkb, the tia driven by a bench current, codes through kit
       inverters, outputs into kit inverters
     - trip points by a parallel bisection, one decision a clock at 1 GHz
   * - clock_delays
     - delay_coarse, sixteen delay_fine at fine codes 0 to 15 with the clock split and its
       loads, the clock spine with a delay_fine input at each bit
     - tap delays, fine delays, spine skew
   * - aperture
     - the whole transistor lane at code 0 with data whose transitions slide 14 ps a bit over
       50 bits, after a settling run of its own clock front
       (the lane deck of tramline.lane_deck)
     - each slicer's decision instant after its clock edge, clock latency and duty

Pulse responses
---------------

All times run from the transmit driver's input edge of the pulsed bit, and every level is the
slicer input, the replica output less the tia output, so a one is positive. The victim's pulse
response is that level for one isolated one-bit pulse less the level of a long run of zeros.
The neighbour response is the level at the victim for one pulse on one neighbour, launched at
the same instant as a victim bit would be. Both are sampled every 10 ps over 14 UI.

The data path run first carries 64 bits of PRBS7 on the victim with both neighbours switching.
The eye of that part, measured by tramline.eye, is printed beside the model's for comparison,
and its centre level against the replica is the transmit offset.

Statistical eye
---------------

The eye is built from the pulse responses alone. For a sampling instant t after the driver's
input edge, the main cursor is the victim's pulse at t, and the ISI taps are the pulse at t
plus and minus whole UIs. Each neighbour adds its own taps at the same instants. Every bit of
the victim and of both neighbours is a one with probability one half.

With noise and jitter off, the lowest one is the cursor plus every negative tap, and the
highest zero is the sum of every positive tap. The height at an instant is their difference,
and the width is the run of instants with a positive height, measured as tramline.eye measures
the transistor eye. These are ``stat_height_mv`` and ``stat_width_ui``.

With noise and jitter on, the level of the taps is a distribution, built by one two-point
convolution a tap on a 0.1 mV grid. Gaussian noise of the stated rms is convolved with it, which
gives the error rate at each instant and threshold. The threshold is the middle of the eye at
its centre. The error rate against the instant is then convolved with the jitter, a Gaussian of
the stated rms and two impulses half the measured duty error apart (the even and odd slicers
share one fine code). The bathtub is that rate over 1.5 UI, and its opening at 1e-12 is read on
the logarithm of the rate.

Each of the sixteen bits samples at the trained instant plus its clock skew, less the whole fine
steps that deskew gives it. The skew is the spine's, from the clock_delays run, relative to the
lane's bit at the far end. The timing margin of a bit is twice the distance from its sampling
instant to the nearer bathtub edge, and ``margin_ui`` is the smallest over the sixteen bits. It
is an estimate with the stated noise and jitter and with both neighbours switching.

Stated noise and jitter
-----------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - origin
   * - noise at the slicer input
     - 1 mV rms
     - budget, with the tia's own output noise from the .noise run printed as tia_noise_mv_rms
   * - clock-path random jitter
     - 2 ps rms
     - budget
   * - duty error
     - measured
     - odd slicer clock edge less the even one, less one UI, on the lane's aperture run
   * - untrimmed offset spread
     - 15 mV rms
     - budget, because the model bench runs nominal devices only

ngspice's devices are silent in transient, so the transistor eyes hold no random noise. Error
rates from the model are estimates with the noise and jitter above.

Parameter file
--------------

Each corner writes ``link_CORNER.json`` in ``$SIGNOFF_DIR`` for the link model of the logic's
bench. Times are in ps from the transmit driver's input edge, and levels are in mV at the slicer
input, positive for a one.

.. list-table::
   :header-rows: 1

   * - key
     - contents
   * - corner, source, ui_ps
     - corner name, the run that made the file, 500
   * - pulse_step_ps, pulse_mv, neighbour_mv
     - step and samples of the victim's and of one neighbour's pulse response
   * - zero_mv, tx_offset_mv, idle_mv
     - level for a long run of zeros, eye centre level with PRBS7 running, level with the
       driver in high impedance
   * - trim_mv
     - shift of the trip point at codes -63 to 63 against code 0, nominal devices
   * - offset_sigma_mv
     - spread of the untrimmed offset
   * - delay_ps
     - even slicer clock edge after the clock driver's input edge at each walked code
       (8 x coarse + fine, fine 0 to 7)
   * - fine_ps
     - extra delay of fine codes 0 to 15 at coarse 0
   * - decision_ps
     - decision instant after each slicer's clock edge (even, odd)
   * - duty_ps
     - odd slicer clock edge less the even one, less one UI
   * - skew_ps
     - each bit's clock skew against bit 15, the lane's own bit at the far end of the spine
   * - word_latency_bits
     - base, the clock edges from a word's first decision to the edge that captures it, and by_fine,
       the change at each fine code
   * - noise_mv_rms, jitter_ps_rms
     - stated noise and jitter

delay_ps is the lane's clock latency at code 0, followed through each stage of the clock path,
plus the tap and fine delays of the clock_delays run. The fine codes 8 to 15 are read through
fine_ps. word_latency_bits.base is 9, from the deserialiser note (section Timing): the word that
the logic captures on the clk_250 edge nearest bit-clock edge m holds the even decisions of edges
m-9 to m-6 and the odd ones half an edge later. by_fine is zero because that grouping holds at
fine codes 0 and 15 while word_retime keeps its setup and hold.

The trim curve is measured at codes 0, +-1, +-2, +-3, +-4, +-8, +-16, +-31, +-32, +-47 and
+-63, and every other code is interpolated in straight lines between the measured codes on its
own side of code 0. The bits of the trim bank do not add (at typ code -63 moves the trip point
by about 115 mV where the sum of its bits gives 179 mV), so a curve composed from single bits
would be tens of millivolts wrong at the large codes. The bench prints how far the sum of the
bits of each measured code lies from its own shift, and leaves out any code whose slicer gave
the same decision at every level of the bisection.

IBIS and AMI views
------------------

The IBIS tables come from the pin_iv, driver_vt and pin_capacitance runs, and the AMI
receiver's transfer from the data_path and small_signal runs. What the files hold, how the
receiver is built and how an interposer team uses them are described in the datasheet
(doc/datasheet.rst, IBIS and AMI views).

The transfer is a gain, one zero and two poles fitted to the data path run itself, so that the
victim's pad-voltage pulse passed through it gives the slicer-input pulse. The fit starts from
the small-signal transfer at the tia's quiescent point. That transfer alone has a higher gain
(5.5 against 4.5 at typ), because a one-bit pulse moves the tia from its zero level, where the
line pulls about 1.2 mA from it, and not about its quiescent point. The values of the three
corners are written as Format Corner parameters in the .ami file.

Receiver C_comp
~~~~~~~~~~~~~~~

The receiver's C_comp is the die capacitance at the pad, which the ESD diodes, the tia's input
devices and the wiring add up to. It can't be read from the admittance at a single frequency.
Behind the shunt-feedback tia the input impedance rises with frequency as the loop gain falls,
so at 100 MHz the admittance is about G(1 - jw tau) + jwC and its susceptance gives C less
G tau, which is negative on the extracted front end.

The admittance Y of the pin_capacitance run is therefore fitted from 50 MHz to 4 GHz (20
points) with the pad capacitance C in parallel with the tia's input branch. The branch is a
resistance R in series with an inductance L, and L is damped by a parallel conductance
g_parallel, because the tia's input impedance levels off where its loop gain ends:

``Y = jwC + 1 / (R + jwL / (1 + jwL g_parallel))``

The band starts at 50 MHz, above the tia's slow bias loop, whose susceptance falls as 1/f and
would be read as a large pad capacitance. The band's top end lets the fit separate C from the
branch, because L shows in the fall of the conductance there.

The fit (model.admittance) starts from a linear least-squares solution and is refined on the
relative error of Y. The bench fails, and writes no C_comp, when any of the following holds:

* fewer than 8 points, a band narrower than 20 to 1, or a value that is zero or not finite
* a worst error above 1 % of |Y|
* a correlation of C with any branch parameter above 0.999, taken from the fit's Jacobian,
  where the band can't tell the pad from the branch
* a C, R or L that is not positive, or a negative g_parallel

The IBIS receiver keeps the termination in its I-V table and its frequency behaviour in the
AMI receiver, so C_comp holds only C. The fitted values and the admittance are kept in
``ibis_CORNER.json`` (c_comp_rx_fit), and the bench prints them with the susceptance at
100 MHz in its log. The driver's C_comp is its susceptance over 2 pi f at 100 MHz in high
impedance, where the pin is a plain capacitance.

``python3 -m model.views FOLDER`` assembles both files from the three corner runs in FOLDER
(``ibis_CORNER.json`` and ``tia_CORNER.json``) and parses them with pyibis-ami before it writes
them. The bench at one corner writes ``tram_line_CORNER.ibs`` with that corner in the typ
column and parses it with pyibis-ami.

Results
-------

Every figure comes from the model bench of commit 97ea098 on the extracted front end, the runs
that wrote the views (``signoff sim -j 1 --out build/views_runs/CORNER signoff/tram_line.toml
model --corner CORNER``). The timing margin is an estimate with 1 mV rms of noise at the slicer
input, 2 ps rms of random jitter and the clock path's measured duty error. The lane bench
compares the eyes with the transistor lane's eye at the TIA output, and the README gives that
comparison for its own run.

.. list-table::
   :header-rows: 1

   * - figure
     - typ
     - slow
     - fast
   * - statistical eye height, noise and jitter off (mV)
     - 450.3
     - 328.4
     - 544.1
   * - statistical eye width, noise and jitter off (UI)
     - 0.978
     - 0.966
     - 0.987
   * - AMI eye height, noise and jitter off (mV)
     - 444.0
     - 306.7
     - 532.8
   * - AMI eye width, noise and jitter off (UI)
     - 0.971
     - 0.962
     - 0.970
   * - timing margin at 1e-12, sixteen bits, estimate (UI)
     - 0.885
     - 0.865
     - 0.911
   * - duty error that the margin assumes, from the aperture run (ps)
     - -7.3
     - -11.4
     - 1.8
   * - training time on the link model (us)
     - 81.9
     - 82.4
     - 81.9
   * - channel pulse against the FFT of S21, largest difference (% of peak)
     - 0.30
     - 0.18
     - 0.42
   * - tia output noise at the slicer input (mV rms)
     - 0.284
     - 0.318
     - 0.249
   * - receiver C_comp, fitted pad capacitance (fF)
     - 397.6
     - 389.8
     - 408.6
   * - trim codes left out as unresolved
     - 0
     - 0
     - 0
   * - steps of the trim curve that do not fall (trim_monotonic_errors)
     - 2
     - 16
     - 1
   * - ngspice CPU of the bench (s)
     - 1162
     - 1176
     - 1119

The trim curve of the extracted front end does not fall at every step. At typ code -31 sits
7.6 mV above code -32 and code +32 2.5 mV above code +31, and at slow code -47 sits 14.3 mV
below code -32 and code +32 26.8 mV above code +31, and at fast code +32 sits 1.8 mV above
code +31. The logic's own table in eye_centre is
written from the typ curve as it is (model bench notes, Trim curve on the extracted front
end).

.. image:: plots/stat_eye_slow.png

.. image:: plots/bathtub_slow.png

Both plots are drawn by ``make model-plots`` from the slow parameter file of ``make views``.

Figures printed
---------------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - stat_height_mv, stat_width_ui
     - statistical eye with noise and jitter off, both neighbours switching
   * - ami_height_mv, ami_width_ui
     - the same eye from the AMI receiver's output on the corner's pad-voltage pulses
   * - margin_ui
     - smallest timing margin of the sixteen bits at 1e-12, estimate
   * - channel_fft_error_pct
     - largest difference between the channel's simulated far-end pulse and the FFT of its
       S21, in % of the pulse's peak
   * - tia_noise_mv_rms
     - the tia's integrated output noise at the slicer input, 1 MHz to 40 GHz
   * - trim_unresolved_codes, trim_monotonic_errors
     - codes whose slicer gave one answer over the whole search window, and steps of the
       composed trim curve that do not fall
   * - cpu_s
     - CPU seconds of the bench's ngspice runs

``model.bench.eye_figures`` returns the height (mV) and width (UI) of the statistical eye, and of
the AMI eye when the pad-voltage pulses, the tia fit and the shared object are given, with noise
and jitter off. ``model.bench.eyes_from_files(folder, corner)`` reads them from the files that the
bench leaves in its folder (``link_CORNER.json``, ``ami_CORNER.json`` and ``tram_line_rx.so``),
for the comparison with the transistor eye.
