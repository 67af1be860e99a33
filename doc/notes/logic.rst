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
``make link-cases`` from ``make views``). On them three cases missed at first
(transmitter_ignores_mode, transmit_offset and offset_cal_noise). Their causes and fixes follow
in the next three sections. transmitter_ignores_mode and offset_cal_noise pass, and
transmit_offset passed until the deserialiser's word latency changed (section "Check window
shorter than the PRBS7 period" below), after which it misses by 0.83 mV and stands as a
listed miss.

Three bench errors were found on the way and corrected. The residual of trim_clipped_one_edge
and offset_cal_noise left out the idle line's level (+21.2 mV at typ on the model's parameters
in the slicer input's sign, 0 on the hand-entered ones), against which offset_cal balances each
slicer. calibration_out_of_range used a fixed 150 mV offset, which is inside the measured trim
range once the idle level is counted, so the offset is now half the range beyond its reach.
trim_clipped_one_edge asserted that no slicer moved, where on the measured curve other slicers
find both edges and move as the rule allows; it now checks the clipped slicer alone.

Live data at the end of the trim range
--------------------------------------

A transmitter that acknowledges MODE_IDLE and keeps sending PRBS7 ended training with cause 3
('trim range end') instead of cause 4 ('trim rejected') (``python3 -m tests.logic --cases
transmitter_ignores_mode,offset_cal_noise``, typ, link model). Every slicer of a bit sees a
PRBS7 sequence, 64 ones in 127, and the trim's whole reach lies inside the eye. The ones count
of 512 decisions was therefore at least 256 at every code, the search ran off the low end of
the range, and offset_cal flagged a range end before its acceptance test could reject the
code.

A search that runs off either end now counts as a range end only when the decisions at the end
code are steady, at least 90 % high at code -63 or at most 10 % high at code 63, the same
shares as the acceptance test. Mixed decisions there mean live data, and the slicer is left to
the acceptance test, which rejects it. Attempt 1 gave cause 'trim rejected', and
calibration_out_of_range still ends with cause 'trim range end' on bit 3's even slicer alone
(``python3 -m tests.logic --cases transmitter_ignores_mode,calibration_out_of_range``).

Two codes that are nearly equally good
--------------------------------------

offset_cal_noise read a worst residual of 1.58 mV against 1.5 mV (same command as above). The
slicers at -0.2 mV lie between code -7 (trip point shift 22.94 mV, residual +1.58 mV) and code
-6 (20.00 mV, residual -1.37 mV) against the idle level of 21.17 mV, and the middle of the two
codes is 0.1 mV from the idle level. offset_cal keeps the higher code when the two ones counts
add up to fewer than the decisions of one code, which picks the nearer code whatever the noise.
With 512 decisions at each code and 1 mV rms of noise, the expected sum lies 14 decisions from
the limit with a standard deviation of 8 (normal distribution), so about one slicer in twenty
at -0.2 mV kept code -7.

Attempt 1 counts the two codes over 512 words (4096 decisions) each instead of 64, which puts
the expected sum 4.7 standard deviations from the limit. The worst residual is 1.37 mV
(``python3 -m tests.logic --cases offset_cal_noise,transmitter_ignores_mode,calibration_out_of_range``).
Calibration takes 1710 word clocks (13.7 us, 2048 allowed) instead of 814. With the change of
eye_centre below, training takes 72.98, 72.66 and 72.53 us at slow, typ and fast instead of
about 65 us (``python3 -m tests.logic --corner C --params tests/cases/link_C.json``). The ports
of offset_cal are unchanged, and the offset bench's drive of it (tramline.calibration) allows
4000 word clocks.

eye_centre on the model's trim curve
------------------------------------

transmit_offset read shifts of 36.32 mV mean, 0.0 minimum and 53.66 mV maximum against
35 +- 5 mV (``python3 -m tests.logic``, typ, link model). A copy of the case that also read
eye_centre's edge codes, run beside the bench and not kept, showed three causes.

- eye_centre's table of trip point shifts was not the model's curve. It held 8.3 mV at code 8,
  where the model's typical curve moves the trip point 22.0 mV (code 8) and 25.9 mV (code -8),
  and 50.3 mV at code 32 against 82.6 and 78.2 mV. Bit 8's odd slicer, the 53.66 mV one, found
  edges at trip points of -26.4 and 105.5 mV (middle 39.6 mV) and was set to 75.2 mV. The mean
  close to 35 mV came from this error, not from the offset.
- Four slicers (offsets -16.7 to -40.7 mV) kept offset_cal's code, because the trim moves their
  trip point at most to their offset plus 115 mV (74.5 to 98.5 mV), below the eye's upper edge
  near 100 mV.
- The case placed the eye's middle 35 mV above the replica level, while offset_cal balances
  every slicer on the idle level, 21.2 mV above it in the slicer input's sign. The shift it could expect was 13.8 mV.

Attempt 1 replaced the table by the model's typical curve, one entry for each of the 127
codes because the two sides differ. Run in a copy of the tree with the case unchanged, the
shifts were 12.80 mV mean, 0.0 minimum and 18.54 mV maximum (``python3 -m tests.logic --cases
transmit_offset``). The 28 slicers that found both edges were set within 1.5 mV of the middle
of their edges, 10.6 to 18.5 mV from offset_cal's code, and the four out of reach kept it.

The case's comment said that its eye puts both edges within the trim's reach, which held on
the hand-entered parameters only, so its stimulus was corrected and its check left as it was.
On the typical curve the trim reaches 115.2 mV above code 0, which is 94.0 mV above the idle
level plus the slicer's own offset. The upper edge of an eye centred 35 mV above the idle level
is then within reach only for a half height below 59 mV plus that offset, 18 mV for the case's
slicer at -40.7 mV. deskew runs on offset_cal's codes and needs the idle level inside the eye,
a half height above 35 mV. The slicers therefore have no offset of their own in this case, the
eye's middle is placed 35 mV above the idle level, and the pulse is scaled to a half height of
59 mV with both neighbours (scale 0.275 of a 429.5 mV eye, ``eye_height_mv``).

Attempt 2, with the table of attempt 1 and the corrected stimulus, gave 36.96 mV mean, 32.97
mV minimum and 40.83 mV maximum (same command), one slicer 0.83 mV beyond the limit. Every
slicer's code sits 1.2 mV below the idle level at code -6, and the edges were the last
error-free codes. The lower edge lies near code -1, where one step is 6.1 mV (codes -1 to -2)
against about 1 mV at the upper edge, so the middle was pulled up by up to 3 mV.

Attempt 3 takes each edge between its last error-free code and the failing code next to it.
The target is the sum of the four levels, and eye_centre spends two word clocks a slicer on it
so that one pair of tables still serves all 32. The shifts are 36.10 mV mean, 32.97 mV minimum
and 38.86 mV maximum, and the case passes (same command, 36.16 mV mean in the whole bench).
Training takes 0.26 us longer.

The table holds the typical curve, and the slow curve lies up to 46 mV above it on the side of
negative codes (158.3 against 112.0 mV at code -60). In training_slow eye_centre moved 17
slicers by 2.2 to 23.8 mV (11.1 mV mean, the printed codes of ``python3 -m tests.logic`` read on
the slow curve) against the 29.6 mV between the model's eye centre and idle level at slow. Before attempt 1 the same case had moved them by
about 25 codes. The same whole bench now trains bit 15, the lane's bit, at slow to coarse 5 and
fine 1, where it gave coarse 28 and fine 3 before these changes, because deskew chose another of
its recorded windows. Its trims (-6 and -6) and its codes at typ and fast are unchanged.

Check window shorter than the PRBS7 period
------------------------------------------

When the deserialiser's hand-over moved the words by two bit-clock cycles (word latency 9 in
the link model), transmit_offset read 36.53 mV mean, 32.97 mV minimum and 40.83 mV maximum
(bit 8's odd slicer), 0.83 mV beyond its limit (``python3 -m tests.logic``, typ, link model).
The edges had moved although the eye had not. eye_centre and deskew judged each code on 12
words, which hold 96 decisions of each slicer, fewer than the 127 patterns of PRBS7, so which
patterns a slicer met at a code depended on the word phase. Both now check 16 words, 128
decisions of each slicer, and because the period is odd each slicer meets every pattern once.
The time-outs of deskew and eye_centre were raised to 8192 and 2048 word clocks.

This fourth attempt gave 36.16 mV mean, 34.94 mV minimum and again 40.83 mV maximum on the same
slicer (``python3 -m tests.logic``), so the case stays a listed miss. Every other case passes,
training takes 81.9, 81.5 and 81.8 us at typ, slow and fast, and the planted fault
eye_centre_one_edge still makes trim_clipped_one_edge fail (code 14 moved to 19, in a patched
copy). The shifts are whole trim steps of 1.96 mV, and the one slicer lies three steps above
35 mV. Its edges were not read in this run.

On the link cases written again from the model bench after the slicer's input pair and trim
bank changed (``make views`` and ``make link-cases``, which also rewrites eye_centre's table),
the whole bench gave shifts of 36.73 mV mean, 33.26 mV minimum and 42.03 mV maximum, a worst
offset_cal_noise residual of 0.67 mV, and training times of 81.59, 82.20 and 81.69 us at typ,
slow and fast, with transmit_offset the only miss.

On the link cases written again after the clock path changed (clock_split, the balanced delay
line and the damped corrector, commit c04474c, model bench at each corner and ``make
link-cases``), ``python3 -m tests.logic`` gave shifts of 36.17 mV mean, 32.68 mV minimum and
41.50 mV maximum, the same 0.67 mV worst offset_cal_noise residual, and training times of 82.07,
82.39 and 81.37 us at typ, slow and fast in the model bench, with transmit_offset the only miss.

On the link cases of the extracted front end (model bench of commit 97ea098 at each corner,
``make link-cases``, which also rewrote eye_centre's table), ``python3 -m tests.logic`` gave
transmit_offset shifts of 36.64 mV mean, 33.34 mV minimum and 40.09 mV maximum, so it misses by
0.09 mV. The worst offset_cal_noise residual is 1.06 mV, and training takes 81.85, 82.39 and
81.94 us at typ, slow and fast in the model bench. trim_clipped_one_edge missed as well until
offset_cal's spans followed the measured curves (section "Trim rejected at a rising step of the
trim curve" below).

Bench: trim_clipped_one_edge near its reach
-------------------------------------------

After attempt 3, trim_clipped_one_edge moved bit 2's even slicer from code 7 to code 14, which
eye_centre does only when it found both edges (``python3 -m tests.logic --cases
trim_clipped_one_edge``). At this scale the even slicers see an eye of about +-97 mV (edge codes
read in the copy of the case described above), and a slicer at +40 mV reaches down to -100 mV,
so whether the lower edge is found depends on noise and on the sampling point. The case's
comment says that the slicer never finds its lower edge, so the slicer now sits at +60 mV,
whose trim reaches down to -80 mV. The case keeps code 14 with a residual of 0.34 mV (same
command) and fails on the planted fault.

Trim rejected at a rising step of the trim curve
------------------------------------------------

On the link cases of the extracted front end (commit 97ea098, ``python3 -m tests.logic``),
trim_clipped_one_edge ended training with cause "trim rejected". offset_cal balanced bit 2's
even slicer at code 33 with a residual of -0.04 mV, and the acceptance test then read the codes
two above and two below it. On the typ trim curve of the extracted front end code +32 trips
2.5 mV above code +31, so code 31 lies 0.67 mV below code 33 instead of at least 2.5 mV above
it, and the slicer failed the test. The acceptance spans (4, 3 and 2 codes by magnitude) had
been chosen on the schematic's curves, which fall at every step, and on the extracted curves
they also give less than 2.5 mV from code -63 to -47 at typ and fast. The planted fault
eye_centre_one_edge then printed the same failures = 1 as the clean RTL, so nothing told them
apart.

offset_cal now takes its span above and below each code from two tables that
scripts/span_table.py writes from the three link cases (``make link-cases``). Each entry is the
fewest codes that move the trip point 2.5 mV on every corner's curve, never fewer than the
earlier spans and at most seven, with a corner left out at a code where its curve finds no such
span (the slow curve rises over up to fifteen codes where the drawn slicer leaves decisions near
its trip point unfinished). The span below code 33 is now four codes. With it
trim_clipped_one_edge passes (code 33 kept, residual -0.04 mV) and fails on the planted fault
(code 15, residual 29.57 mV), and the other cases print the same figures as before
(``python3 -m tests.logic`` on a copy with the tables, clean and with the fault's patch; 473 CPU
s each).

Shared build folder
-------------------

The cocotb runs first compiled the RTL into build/logic, which every bench shared. Samples of
the offset bench and the model benches of three corners then raced to build it after an RTL
change. Each run now builds in its own run folder ($SIGNOFF_DIR) when signoff starts it.

Flow: netlist size
------------------

Yosys's default mapping (abc speed script) gave 147,973 cells for tram_rx, 77,177 of them
sg13g2_buf_1, and took 8 minutes of CPU (``flow/run.sh build/flow synth`` on 147e445). The
flow now maps with the area script (ABC_AREA) and removes abc's buffers at the floorplan
(REMOVE_ABC_BUFFERS), which leaves 78,431 instances, 7,617 of them flops. Most of the logic is
in the three training engines, which work on all 32 slicers or 16 bits at once (generic gates
before mapping: offset_cal 41,074, deskew 27,810, eye_centre 25,060, every gearbox and checker
together 8,400). The core is still sized from the netlist with the buffers, so it is 4.45 mm2
at 23 % utilisation, which lengthens the fanout trees. A fixed core area is the next step.

Flow: comparison chains in deskew and align
-------------------------------------------

After global placement of the first run (RTL of 147e445, flow settings of 25910be with
timing-driven placement) the worst setup slack at slow was -15.90 ns, with 1,594 endpoints more
than 0.2 ns late (OpenSTA on 3_3_place_gp.odb with placement parasitics). The worst endpoints
were deskew's chosen and best_spread (-15.90 ns), align's slip counts (-13.13 ns), deskew's
final_fine and target (-12.57 ns), deskew's nearest (-7.92 ns) and eye_centre's result, target
and best_distance (-2.34 ns). spread_of, earliest and nearest_centre searched their fields one
after another, so each path held sixteen comparisons in series (six in nearest_centre).

They now compare in pairs. The results are unchanged, ties included: yosys ``sat -prove``
found the old and new functions equal on every input, and ``python3 -m tests.logic`` gives the
same cases as before (transmit_offset the only miss at 41.50 mV, training in 82.07 us at typ).
``make test`` passes.

In the second run (``NUM_CORES=2 flow/run.sh build/flow``, commit 25910be) the worst setup
slack after detailed placement is still -15.49 ns. The path now starts at deskew's
candidate_bit, selects reference from the 96 window centres, fans it out to the sixteen window
searches and ends at nearest. Each fanout stage of the placed tree costs 1 to 2.5 ns at slow.
The flow's repair after the clock tree then worked through the 5,494 late endpoints and had
brought the worst slack to -5.22 ns after 1,490 iterations (about 17 minutes on two threads),
with the worst endpoint at registers.reg_rdata, when the run was stopped to leave its cores to
a routing run. The row stays open after these two attempts. The comparisons of one candidate
have to be spread over more word clocks (reference registered first, then the sixteen nearest
centres, then their spread), which adds one or two word clocks to each of the 96 candidates of
deskew's choice.

Flow: cells of each training engine
-----------------------------------

Each module was synthesised alone with yosys's generic script (``yosys -p "read_slang
rtl/tram_pkg.sv rtl/*.sv --top M; synth -top M -flatten; stat"``), before the changes below
(f718597) and after them (94da117). The engines did all their work in one word clock, so each
held 32 or 16 copies of its arithmetic, and eye_centre held three copies of its level table.

.. list-table::
   :header-rows: 1

   * - module
     - cells, f718597
     - flops, f718597
     - cells, 94da117
     - flops, 94da117
   * - offset_cal
     - 17,072
     - 1,424
     - 11,508
     - 1,072
   * - deskew
     - 18,039
     - 1,358
     - 13,614
     - 1,531
   * - eye_centre
     - 18,328
     - 2,647
     - 13,835
     - 2,254
   * - align
     - 1,516
     - 125
     - 1,528
     - 131
   * - regs
     - 2,505
     - 317
     - 2,526
     - 335

Each gearbox takes 258 cells and each prbs7_check 212, and train_seq 368. After abc's buffers
are removed the whole of tram_rx holds 57,649 instances with 7,360 flops (floorplan of the flow
bench on 94da117), against 78,431 and 7,617 before.

Flow: training engines over several word clocks
-----------------------------------------------

Each engine keeps its function and does its work over more word clocks:

- offset_cal judges each count one word clock after its last word, so the count needs no
  second adder. The lower compared code's count runs on through the upper one, so the sum is
  the counter itself and the lower count is kept as two flags. Each code is kept in its search
  register (the code is the search result less 64), and one adder a slicer serves every step
  after the search. The code under test reaches the trims through a register, a word clock
  later and inside the settling time.
- deskew takes a candidate in six word clocks: reference, midpoint comparisons, nearest
  centres, spread in two halves, comparison. A bit's window centres rise with the window
  number, so the nearest to the reference is the first window whose midpoint with the next
  lies at or above it, which also keeps the earlier window on a tie. The earliest chosen centre
  is found one bit a word clock.
- eye_centre keeps the search codes of one slicer group only, since one group is searched at a
  time. One level table serves the four edge codes of each slicer in turn and then the scan.
  The even slicers take their targets and their scan first and the odd ones after, so sixteen
  targets and distance units serve all 32. The midpoint of each search is registered.
- align registers its spread and waits a word clock after the slip counts change.
- tram_rx registers the trims and fine codes at its ports, and regs registers its port, so a
  read takes two word clocks.

The old and new modules were compared in Icarus on the same stimuli, with the modules of
f718597 renamed beside the new ones: deskew on 120 random walks of 16 bits (periodic windows,
random pass and fail runs, a bit with no window), eye_centre on 40 sets of random error-free
ranges and base codes, offset_cal on 24 sets of random trip points and noise with a
deterministic draw for each word of a measurement (k_override set in some, slicers off either
end in others), and align on 40 sets of random word offsets. Every result, fault flag and code
agreed. These comparison benches were run from build/ and are not kept, because they need the
old modules. Training takes about 570 word clocks more (train_clocks 10,829 against 10,257 in
register_access).

Flow: placement of cec1ecc
--------------------------

The first flow run on the engines above (``NUM_CORES=4 flow/run.sh build/flow`` on the RTL of
cec1ecc, fixed core of 1.54 mm2) placed 58,485 instances and gave a worst setup slack of
-9.24 ns at slow after detailed placement, with 3,856 late endpoints (OpenSTA on 3_place.odb
with placement parasitics). The worst paths ran from reg_addr through the read decoder to
reg_rdata (-9.24 ns) and through the write decoder to the override registers (-6.22 ns), from
deskew's step counter through two distance units and a pair comparison to nearest (-7.38 ns),
and from k_override through offset_cal's span and clip arithmetic and tram_rx's code muxes to
the trim registers (-6.13 ns). The repair after the clock tree had brought the worst slack to
-0.90 ns (at reg_rdata) and the total to -87.8 ns after 2,340 of 3,997 iterations, when the
run was stopped to give its cores to the next. The register port, deskew's nearest centres,
offset_cal's code under test and eye_centre's midpoint were then registered as described
above (94da117).

Logic bench: trained windows moved by the synchronisers
-------------------------------------------------------

On 94da117 ``python3 -m tests.logic`` passes all 15 cases, transmit_offset included (shifts
of 36.35 mV mean, 32.68 mV minimum and 38.56 mV maximum, against 41.50 mV maximum on f718597).
Training takes 86.42, 87.70 and 86.14 us at typ, slow and fast (82.07, 81.62 and 81.66 us
before). deskew now chooses other windows: coarse 12 with fine 1 and 2 at typ (coarse 5, fine
6 and 7 before), coarse 4 with fine 2 at slow (27 and 0), coarse 5 with fine 7 at fast (14,
fine 4 and 5), and window_near_span_end walks to 135 instead of 66 (phase error 13.2 ps
against 14.2 ps). The comparison benches above show the engines unchanged, and the two
synchronisers on tx_mode_ack alone, on the engines of f718597, already give coarse 12 at typ
and 5 at fast (cases training_typ, training_slow and training_fast). The two word clocks move
every later measurement against the link model's noise, and the windows one UI apart have
spreads within a code of each other, so the choice between them follows the noise. The lane
bench takes bit 15's codes from this bench and will see the new windows.

Flow: repair after global routing of 94da117
--------------------------------------------

The flow bench on 94da117 (``NUM_CORES=3 signoff sim signoff/tram_line.toml flow --corner
typ``, fixed core of 1.53 mm2) placed 64,778 instances. Its worst setup slack at slow was
-6.75 ns after detailed placement, -0.883 ns with 963 late endpoints after the repair that
follows the clock tree (OpenSTA on 4_1_cts.odb, propagated clocks), and -0.205 ns with 13 late
endpoints after the repair that follows global routing (68,774 instances, 0.98 mm2 of cells,
64 % of the core). Hold held at +0.054 ns. After the clock tree the late endpoints were
eye_centre's edge registers and trims behind the group and step decode, deskew's window
centres behind the walked code, the error counters behind the mismatch sum, align's spread,
and the gearboxes' clk_250 registers behind the one reset release. After global routing they
were the override trims behind the register port's write decode.

Each of these paths now starts from a register a word clock earlier (f999f72): the judging
word clock and the first and last search step are decoded ahead, eye_centre's table level and
each word's mismatch count are registered, deskew's choice datapath no longer waits for start,
align's spread is taken in two registered halves, the override writes come from one strobe
register each, and every bit releases its clk_250 registers through its own synchroniser. The
comparison benches against f718597 agree on every result, and ``python3 -m tests.logic``
passes its 15 cases with training in 86.69, 87.98 and 86.41 us at typ, slow and fast
(train_clocks 10,863 in register_access). In the flow (``NUM_CORES=2 flow/run.sh build/flow2``
on f999f72) the repair that follows the clock tree ended at -0.027 ns with 3 late endpoints
(offset_cal's below_ok, placement parasitics), against -0.883 ns and 963 on 94da117, and hold at
+0.051 ns with 816 hold buffers. After global routing (global routing parasitics) it found 739
late endpoints and its repair ended at +0.043 ns worst setup slack and +0.045 ns worst hold
slack over both corners. The run was stopped there, before detailed routing.

Flow: routing time
------------------

Global routing of 94da117 took 29 minutes and 60 CPU minutes, 868 s of it in pin access and
413 s in the repair that follows it. Detailed routing then spent 14 minutes on its own pin
access and reached 10 % of its first pass after another 5 minutes on three threads, with no
violation so far. The run was stopped in that pass, so no run has routed, and the three flow
rows stay open. The flow bench stays out of signoff/tram_line.toml, because one run costs 94
CPU minutes to the end of global routing, and detailed routing would take more than an hour on
three threads at that rate. The flow of f999f72 can be taken on from its global routing with
``NUM_CORES=4 flow/run.sh build/flow2``.

Deskew range taken for the fine range
-------------------------------------

On a link model at fast with skews between the bits spread over more than one coarse tap but
less than the fine range, training stopped in DESKEW with cause 7, and the same skews halved
trained. The run was made outside the logic bench, and no case repeats it. deskew sets the coarse
code to the earliest window centre divided by 8, so only 15 - (earliest centre mod 8) fine codes
remain above it, never fewer than 8 (one coarse tap). The documents had given the whole fine
range. That coarse code is already the largest that the fine range allows, so the logic stays
as it is. The datasheet (Codes and cause 7) and doc/logic.rst now state one coarse tap.
