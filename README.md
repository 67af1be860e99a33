# tram-line

tram-line is one data bit of a die-to-die parallel link for chiplets on a silicon interposer,
with its forwarded clock, in IHP SG13G2 1.2 V CMOS (sg13_lv devices, rppd and rsil resistors,
cap_cmim). It carries 2 Gb/s over 4 mm of RC-dominant coupled interposer wire. The transmitter
is a CMOS inverter with an rppd series resistor. The receiver terminates the wire in a
shunt-feedback inverter transimpedance amplifier (TIA) instead of a resistor, so the wire sees a
low input impedance at little static current. A replica TIA with its input tied to its output
sets the threshold. Two StrongARM slicers with capacitive offset trim sample on both edges of
the 1 GHz forwarded clock and feed two 1:4 transistor deserialisers. The clock takes the same
TIA, a squaring buffer with a duty-cycle corrector, a shared coarse delay line, spines to the
sixteen bits and a fine delay for each bit. SystemVerilog logic trains the trims and delays
and builds 16-bit words at 125 MHz, and a Python model gives the statistical eye, an IBIS file
and an AMI receiver for interposer teams.

```
TX die (vdd_tx)                        interposer, 4 mm, coupled            RX die (vdd)
data  -> tx_driver -> pad_esd -> wire (a|v|b) -> pad_esd -> tia --(inn)-> slicer even (clk)  -> deser4 -+
          oe                                              tia_replica -(inp)-> slicer odd (clkb) -> deser4 -+-> tram_rx -> 16 b @ 125 MHz
clock -> tx_driver -> pad_esd -> wire (a|v|b) -> pad_esd -> tia -> clk_buffer (duty corrector)          |   (gearbox, PRBS7,
                                                   -> delay_coarse (shared) -> spine -> delay_fine -> clk, clkb  training, registers)
                                                   -> div4 -> spines -> clk_250 -> word_retime (per bit) -> load_en
tram_tx (PRBS7, tx_mode) -> data                                           clk_125 -> logic
```

## Results

The figures below come from the CI run (`HOME=$(mktemp -d) CI=true bash .ci/run`) on a fresh
clone of commit 70437e2 on 8 cores, which ran `signoff run` on signoff/crossed.toml,
signoff/rx_frontend.toml and signoff/tram_line.toml. The receive front end (tia, replica and
both slicers) is drawn and passes the kit's DRC and LVS. Its capacitance-only extraction, with
the parallel fingers of each transistor merged into one instance (`make pex`), is simulated in
the frontend, offset, trim and lane benches, and every other block is a schematic with estimated
wire loads. The lane figures come from the whole transistor lane, from the driver's
input to the deserialiser outputs, with both neighbours of the data and clock wires switching,
on the codes that the logic trained on the model of the same corner. The neighbours are sources
behind 200 ohm launched at the data source's instants, so they switch ahead of the victim by its
driver's delay. Neighbours driven in step with the victim give a narrower eye, so the eye
widths, the statistical eye and the timing margin hold for this timing only. Each corner
compares 127 bits, which proves no low error rate, and ngspice's devices are silent in transient.

| figure | typ | slow | fast | limit | source |
|---|---|---|---|---|---|
| PRBS7 errors through pads and channel, trained codes | 0 | 0 | 0 | 0 at every corner, extracted | transistor lane, extracted front end |
| bits compared | 127 | 127 | 127 | at least 127 | transistor lane |
| eye height at the TIA output against the replica (mV) | 462.1 | 331.7 | 548.0 | at least 80 at slow, extracted | transistor lane, extracted front end |
| eye width at the TIA output (UI) | 0.970 | 0.956 | 0.976 | at least 0.55 at slow, extracted | transistor lane, extracted front end |
| energy, data bit plus 1/16 of the clock path with its spines (pJ/b) | 3.83 | 3.05 | 5.40 | at most 7 at typ, extracted | transistor lane, extracted front end |
| sampling point against the eye centre, even and odd slicer (ps) | -7.4, -8.9 | 8.9, -11.5 | -13.5, 1.4 |  | lane clock edges plus the model's aperture run, both from the settled clock |
| vb's change over the lane run (mV) | -0.100 | -0.241 | 0.073 |  | lane bench, from a clock front settled to under 1 mV over 100 ns |
| statistical eye height over the transistor eye | 0.975 | 0.990 | 0.993 | 0.8 to 1.2 | model against the extracted lane, noise and jitter off |
| statistical eye width over the transistor eye | 1.009 | 1.010 | 1.011 | 0.8 to 1.2 | model against the extracted lane |
| AMI eye height over the transistor eye | 0.961 | 0.925 | 0.972 | 0.8 to 1.2 | AMI receiver through pyibis-ami against the extracted lane |
| AMI eye width over the transistor eye | 1.002 | 1.006 | 0.993 | 0.8 to 1.2 | AMI receiver against the extracted lane |
| training time from reset release (us) | 86.7 | 88.0 | 86.4 | at most 100 | lane bench: RTL in cocotb on the link model of the same corner, extracted front end |
| timing margin at 1e-12, sixteen bits (UI) | 0.885 | 0.865 | 0.911 | stretch: at least 0.3 | lane bench's model, an estimate with 1 mV rms noise, 2 ps rms jitter and the duty of the settled clock |
| offset after trim, worst of 30 mismatch samples (mV) | 3.75 | 5.75 (9 of 30 stopped) | 4.75 | at most 12 at every corner, extracted | offset bench on the extracted front end, codes from the RTL of offset_cal |
| largest input impedance of the drawn front end, 10 MHz to 1 GHz (ohm) | 42.5 | 59.9 | 31.1 | at most 60 at every corner, extracted | signoff/rx_frontend.toml, frontend bench on the extracted block alone |
| offset before trim, worst of 30 samples (mV) | 13 | 13 (21 samples) | 17.5 | reported | offset bench on the extracted front end |
| model's trim range, smaller side of code 0 (mV); unresolved codes | 107.3; 0 | 112.2; 0 | 115.6; 0 | at least 90; 0 | lane bench, the model's trim deck on 21 extracted front ends (the trim bench repeats typ for the trim-bank fault) |
| slicer clock to q at 10 mV (ps) | 270.6 | 375.8 | 193.3 | at most 250 at slow | slicer bench, schematic with the drawn cell's wiring |
| slicer trim range, positive and negative code 63 (mV) | 117.3, 116.8 | 83.8, 136.8 | 113.3, 113.8 | at least 90 | slicer_trim bench, schematic with the drawn cell's wiring |
| slicer largest trim step (mV) | 3.75 | 15.75 | 3.75 | at most 4 | slicer bench, schematic with the drawn cell's wiring |
| slicer memory (mV) | 1.0 | 15.9 | 0.125 | at most 0.5 | slicer bench, schematic with the drawn cell's wiring |
| delay, smallest step of the walked code (ps) | 4.0 | 12.2 | 1.8 | at least 0 | delay bench, schematic |
| delay, largest step (ps) | 11.5 | 17.6 | 8.6 | at most 20 | delay bench, schematic |
| delay, span of the walked code (ps) | 2529 | 3505 | 1854 | at least 500 | delay bench, schematic |
| short clk_250 cycles while the coarse code walks | 0 | 0 | 0 | 0 | delay bench, schematic |
| deserialiser: wrong words, fine codes 0 and 15 at both spine ends | 0 | 0 | 0 | 0 | deser bench, schematic |
| deserialiser hand-over, q to the next clk_250 edge (ns) | 3.137 | 3.006 | 3.236 | more than 3 | deser bench, schematic |
| TIA bandwidth behind the line (GHz) | 1.69 | 1.34 | 2.09 | at least 2 | tia bench, schematic |
| channel loss at 1 GHz into the far pad alone (dB) | 3.34 |  |  | at least 3.0 at typ | channel model |
| coupling to both neighbours (%) | 50 |  |  | at least 45 | channel model |
| logic bench: failed cases of 15, Icarus reset test included | 1 |  |  | 0 | cocotb on the model's link parameters of the extracted front end; one listed miss (transmit_offset) |
| front end DRC errors and LVS | 0, match |  |  | 0, match | signoff/rx_frontend.toml on the drawn block |
| front end area (um2) and extracted wiring (fF) | 20842, 1143 |  |  |  | signoff/rx_frontend.toml, extracted |
| logic through the OpenROAD flow: worst setup and hold slack over slow and fast (ns) | +0.043, +0.045 |  |  | no violation, no negative slack, routed | `NUM_CORES=2 flow/run.sh build/flow2` on f999f72 after the repair that follows global routing; detailed routing not finished, so not routed (doc/datasheet.rst) |

The drawn slicer carries 10 to 28 fF of wiring on its regenerating and output nodes, and at
slow it no longer decides an input near its trip point within the clock's high phase. Nine of
the 30 slow offset samples stop on that, and the slicer bench with the drawn wiring misses its
slow rows (doc/notes/slicer.rst). The model's trim deck, 21 extracted front ends in one
transient, starts from rest with every node preset from the front ends' own operating point,
because its operating point failed at fast (doc/notes/lane.rst). Every miss and every part not
built yet stands in signoff/pending, which CI prints.

![Channel loss](doc/plots/channel_loss.png)

![Eye at the TIA output, slow](doc/plots/eye_slow.png)

![Bathtub of the model, slow](doc/plots/bathtub_slow.png)

![Training of bit 0 at slow, on the model](doc/plots/training.png)

![Drawn receive front end](doc/plots/layout_rx_frontend.png)

The eye is drawn from the slow lane of the CI run of commit 75f183c, 127 bits after 16 bits of
settling, on the extracted front end. At slow the run above gave the same eye height, width and
energy to four figures. The bathtub and the statistical eye are the model's at slow from `make
views` on commit 4ade96b (extracted front end, the same slow figures as the run above), an
estimate with 1 mV rms of noise at the slicer input, 2 ps rms of random jitter and that run's
duty error. `make model-plots` on the model bench of commit 97ea098 drew both again without a
change. The training trace is the logic bench's training_slow case on
tests/cases/link_slow.json, the link parameters of the model bench of commit 97ea098 on the
extracted front end (`make logic-plot`). The
layout is the GDS of `make layout` (`make layout-plot`). Block figures at each corner and at
the crossed corners are in doc/datasheet.rst.

## Set-up and use

The machine must have ngspice, xschem, Magic, Icarus Verilog, g++, the `signoff` command and
the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`). Everything else is installed by the
Makefile into a virtual environment in `build/venv`.

| command | what it does |
|---|---|
| `make lane-typ` | netlists the cells, draws the front end and runs the lane bench at typ on its extraction: the model's block benches, training on the model in cocotb, then the whole transistor lane on the trained codes |
| `make test` | runs the tests of the project's measurement code, model and link model |
| `make layout` | draws the receive front end in Magic into build/layout/rx_frontend.gds; `signoff run signoff/rx_frontend.toml` then checks its DRC and LVS and extracts it |

`signoff` is the project's sign-off tool and is needed to run the benches: `signoff run
signoff/tram_line.toml` runs every bench at every corner and judges each figure against the
locked limits, and `signoff run signoff/crossed.toml` holds the driver and the TIA at the
crossed corners. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure stands in signoff/pending, which CI prints.

CI (`bash .ci/run`) installs what it uses, runs `make test`, netlists the cells, draws the
front end (`make layout`), writes its merged extraction (`make pex`) and runs `signoff run` on
every configuration in signoff/, then prints each bench's share of the run, signoff/pending and
its own CPU time. On a fresh clone of commit 70437e2 with an empty HOME it exited 0 after 1259 s
on 8 cores and 100 CPU minutes (user 5945 s, system 58 s), so a 2-core machine needs about 50
minutes. signoff/rx_frontend.toml (DRC, LVS, the front end's input impedance and the layout
fault) ended in SIGNOFF PASS, and signoff/crossed.toml and signoff/tram_line.toml (41 of 51
spec items met, every miss in signoff/pending, and its four faults caught) in SIGNOFF OPEN.
The share of each bench is in doc/notes/lane.rst. The OpenROAD flow of the receive logic is not
in CI yet (flow_setup, flow_hold and flow_violations in signoff/pending).

Each configuration applies its planted faults to a copy of the project, rebuilds it and must see
the named check fail. All five were caught in the CI run above.

| fault | patch | caught by |
|---|---|---|
| slicer_trim_multiplier | the two largest trim groups of the slicer's schematic left at one unit | slicer_trim_neg, slicer_trim bench (72.75 to 85.75 mV) |
| rx_frontend_trim_units | the same groups cut to one unit in the schematic and the layout script alike | model_trim_range_typ, the trim bench's 21-code deck on the extracted front end at typ (54.7 mV) |
| tx_driver_resistor_swapped | the driver's series rppd with its width and length swapped, about 2.6 times its resistance | tx_rout_high, driver bench (421.6 to 522.5 ohm) |
| eye_centre_one_edge | eye_centre moves a trim on an error at one edge of the error-free range only | the logic bench's trim_clipped_one_edge case |
| replica_to_tia | the nmos output bus run on until the replica's output joins the tia's on metal2 | LVS of signoff/rx_frontend.toml |

Other targets: `make sim BENCH=tia CORNER=slow` runs one block bench at one corner, `make
model CORNER=slow` runs the model bench, `make views` writes views/tram_line.ibs and
views/tram_line_rx.ami from the model bench at all three corners and `make link-cases` copies
their link parameters to tests/cases for the logic bench, `make logic` runs the cocotb bench
and the Icarus reset test, `make ami` builds the AMI receiver with g++ and loads it through
pyibis-ami, `make duty-mismatch` runs the clock_duty bench over 30 mismatch samples at each corner and
summarises clk_buffer's duty error (outside CI), `make lane-behavioural` closes the lane on the behavioural stand-ins in
spice/behavioural/cells.spice (never used by a signed-off run), `make plots`,
`make model-plots` and `make logic-plot` redraw the plots, `make flow` places and routes the
receive logic with the kit's stock OpenROAD flow scripts into build/flow (NUM_CORES sets its
threads, one by default), and `make signoff` runs the whole sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells, xschem schematics, each with its estimated wire loads in NAME.wires.spice |
| spice/ | levels above the cells (interposer, rx_frontend, rx_bit, rx_clock with the clock spines, lane), hand-written SPICE |
| benches/ | block testbenches, plain ngspice decks |
| rtl/ | receive and transmit logic, SystemVerilog, one module a file |
| model/ | the model: block benches, scikit-rf channel, statistical eye, link model, IBIS and AMI writers |
| views/ | IBIS file, AMI parameter file and the AMI receiver's C++ source, written by `make views` |
| tramline/ | the lane bench, the lane deck that it shares with the model's benches, the offset bench and their measurement code |
| tests/ | pytest tests, the cocotb bench (tests/logic), planted faults (tests/faults) and test inputs (tests/cases) |
| flow/ | settings, constraints and hooks of the OpenROAD flow of the receive logic |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, model and logic references, design review, design notes, plots |

## How the lane bench sets its codes

The lane bench (`python3 -m lane`, the `lane` bench of signoff/tram_line.toml) runs
at each corner in one command:

1. The model's block benches on the same transistor netlists: pulse responses of driver,
   channel and TIA for the victim and each neighbour, the TIA's noise, the slicer's trim curve, the clock delay of every walked code, and an
   aperture run of the whole lane whose data transitions slide across the UI, which times
   each slicer's decision instant from the clock pad with the real clock load. From them the
   model writes the link parameters of the corner and prints its statistical and AMI eyes,
   its timing margin and the trim range of its 21-code trim curve. The driver's and the
   receiver's pin tables of the IBIS view come from the model bench alone (`make views`).
2. The RTL of tram_tx and tram_rx trains in cocotb on the link model of that corner (offset
   calibration, deskew, eye centring, word alignment), and the codes that it leaves for bit 15,
   at the far end of the clock spine, are the lane's: the coarse code, its fine code and both
   trims.
3. The whole transistor lane runs 16 bits of settling, 127 compared bits of PRBS7 and 24 bits of
   drain on those codes, with both neighbours of both wires carrying PRBS7 at other phases
   through 200 ohm and ending in 50 ohm. These sources switch at the data source's instants,
   so at the pads they lead the victim by its driver's delay, and the lane figures hold for
   that timing only (Results). The deserialiser words are read just before each rising edge of
   clk_250 and compared with the bits sent.

The lane prints its errors, the eye at the TIA output against the replica, the energy of the
data bit and a sixteenth of the clock path, the ratios of the model's statistical and AMI eyes
(noise and jitter off) to that eye, and its sampling point against the eye centre: the clock
edges of the compared run plus the aperture run's decision offsets. Each run starts from rest
(uic), because the lane has no DC operating point that ngspice can find. The TIAs, the replica
and the lines are preset at the operating point of the TIA and the replica alone, solved
first in the same bench, and the clock corrector's nodes near half the supply
(doc/notes/lane.rst). The energy is taken over the last PRBS7 period sent.
