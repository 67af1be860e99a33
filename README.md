# tram-line

tram-line is one data bit of a die-to-die parallel link for chiplets on a silicon interposer,
with its forwarded clock, in IHP SG13G2 1.2 V CMOS (sg13_lv devices, rppd and rsil resistors,
cap_cmim). It carries 2 Gb/s over 4 mm of RC-dominant coupled interposer wire. The transmitter
is a CMOS inverter with an rppd series resistor. The receiver terminates the wire in a
shunt-feedback inverter transimpedance amplifier (TIA) instead of a resistor, so the wire sees a
low input impedance at little static current. A replica TIA with its input tied to its output
sets the threshold. Two StrongARM slicers with capacitive offset trim sample on both edges of
the 1 GHz forwarded clock and feed two 1:4 transistor deserialisers. The clock takes the same
TIA, a squaring buffer with a duty-cycle corrector, a shared coarse delay line and a fine delay
for each bit.

```
TX die (vdd_tx)                        interposer, 4 mm, coupled            RX die (vdd)
data  -> tx_driver -> pad_esd -> wire (a|v|b) -> pad_esd -> tia --(inn)-> slicer even (clk)  -> deser4 -> q_even[3:0]
          oe                                              tia_replica -(inp)-> slicer odd (clkb) -> deser4 -> q_odd[3:0]
clock -> tx_driver -> pad_esd -> wire (a|v|b) -> pad_esd -> tia -> clk_buffer (duty corrector)
                                                   -> delay_coarse (shared) -> delay_fine (per bit) -> clk, clkb
                                                                            -> div4 -> clk_250 (load_en), clk_125
```

## Results

Every figure below comes from one run of `signoff run signoff/tram_line.toml` on this
revision (schematic cells with estimated wire loads, no layout drawn yet), except where a row
says otherwise. The lane figures are from the whole transistor lane, from the driver's input to
the deserialiser outputs, with both neighbours of the data and clock wires switching. Each
corner compares 127 bits, which proves no low error rate.

| figure | typ | slow | fast | limit | source |
|---|---|---|---|---|---|
| PRBS7 errors through pads and channel | 0 | 63 | 0 | 0 | transistor lane, schematic, codes from block benches |
| bits compared | 127 | 127 | 127 | at least 127 | transistor lane |
| eye height at the TIA output against the replica (mV) | 444 | 330 | 527 | at least 80 at slow, extracted | transistor lane, schematic |
| eye width at the TIA output (UI) | 0.958 | 0.941 | 0.967 | at least 0.55 at slow, extracted | transistor lane, schematic |
| sampling point against the eye centre (ps) | 14 | 11 | 22 | | transistor lane, schematic |
| energy, data bit plus 1/16 of the clock path (pJ/b) | 2.99 | 2.22 | 4.66 | at most 7 at typ, extracted | transistor lane, schematic |
| channel loss at 1 GHz into the far pad alone (dB) | 3.33 | 4.79 | 2.37 | at least 3.0 at typ | channel model (slow and fast from `signoff sim signoff/tram_line.toml channel --corner slow` and `fast`) |
| coupling to both neighbours (%) | 50 | | | at least 45 | channel model |
| offset after trim, 30 mismatch samples (mV, worst) | 1.75 | 1.25 | 1.75 | at most 12 | offset bench, schematic |
| offset before trim, 30 mismatch samples (mV, worst) | 11.6 | 10.9 | 12.4 | reported | offset bench, schematic |
| delay, smallest step of the walked code (ps) | 6.6 | 3.6 | 4.4 | at least 0 | delay bench, schematic |
| delay, largest step (ps) | 15.4 | 26.9 | 14.2 | at most 20 | delay bench, schematic |
| delay, span of the walked code (ps) | 1952 | 2740 | 1433 | at least 500 | delay bench, schematic |
| short clk_250 cycles while the coarse code walks | 0 | 0 | 0 | 0 | delay bench, schematic |
| statistical and AMI eye against the transistor eye | | | | within 20 % | not built |
| training time on the model | | | | at most 100 us | not built |
| logic bench, OpenROAD flow | | | | no failure, no negative slack | not built |

The misses (PRBS7 at slow, the delay step at slow) and every part not built yet stand in
signoff/pending, which CI prints. At slow the slicers decide every bit right, but the
deserialiser outputs stop updating. The specification judges the eye, energy and offset on
the extracted front end, which is not drawn yet, so those rows are met on the schematic only.

![Channel loss](doc/plots/channel_loss.png)

![Eye at the TIA output, typ](doc/plots/eye_typ.png)

The eye is drawn from the typ lane of the first whole run of this design (the same cells and
benches, whose figures CI repeated exactly), 127 bits after 40 bits of settling.
Block figures at each corner are in doc/datasheet.rst.

## Set-up and use

The machine must have ngspice, xschem, the `signoff` command and the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`). Everything else is installed by the Makefile into a virtual
environment in `build/venv`.

| command | what it does |
|---|---|
| `make lane-typ` | netlists the cells and runs the whole transistor lane at typ, then prints its figures |
| `make test` | runs the tests of the project's measurement code |

`signoff` is the project's sign-off tool and is needed to run the benches: `signoff run
signoff/tram_line.toml` runs every bench at every corner and judges each figure against the
locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure stands in signoff/pending, which CI prints.

CI (`bash .ci/run`) installs what it uses, runs `make test`, netlists the cells and runs
`signoff run` on every configuration in signoff/, then prints signoff/pending. On an 8-core
machine it took 1661 s (about 28 minutes), most of it in the three lane runs and the 90
offset samples, which signoff runs in parallel. A 2-core machine will take about four times
as long.

Other targets: `make sim BENCH=tia CORNER=slow` runs one block bench at one corner,
`make lane-behavioural` closes the lane on the behavioural stand-ins in
spice/behavioural/cells.spice (never used by a signed-off run), `make plots` redraws the plots
in doc/plots from the last channel and lane runs at typ, and `make signoff` runs the whole
sign-off.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells, xschem schematics, each with its estimated wire loads in NAME.wires.spice |
| spice/ | levels above the cells (interposer, rx_frontend, rx_bit, rx_clock, lane), hand-written SPICE |
| benches/ | block testbenches, plain ngspice decks |
| tramline/ | the lane bench and its measurement code (PRBS compare, eye, energy, sampling instant) |
| tests/ | pytest tests of the measurement code |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes, logic rules, plots |

## How the lane bench sets its codes

The training logic is not built yet, so the lane does not run on trained codes. The lane
bench (`python3 -m tramline.lane`, the `lane` bench of signoff/tram_line.toml) finds its
codes at each corner from block runs on the same transistor netlists, and says so in its log:

1. The data path alone (driver, channel with both neighbours switching, pad, TIA and replica)
   carries 64 bits of PRBS7, and the centre of the eye at the TIA output is taken from the
   launch of each bit.
2. An aperture run of the whole lane sends data whose transitions slide across the UI by
   10 ps a bit. The decision instant of each slicer after its own clock edge is the offset at
   which every decision agrees with the TIA output's sign. This times the slicer's decision
   from the clock pad with the real clock load.
3. Short runs at delay codes 0 and 32 give the delay step, a code is chosen that puts both
   slicers' decision instants on the eye centre, and up to three runs at the chosen code
   correct it.
4. The trim of both slicers is the code that the offset bench finds for nominal devices.

The lane then runs 40 bits of settling, 127 compared bits of PRBS7 and 24 bits of drain, with
both neighbours of both wires carrying PRBS7 at other phases through 200 ohm and ending in
50 ohm. The deserialiser words are read just before each rising edge of clk_250 and compared
with the bits sent, allowing for latency and for which slicer takes the first bit. The lane
also reports its sampling phase against the centre of the transistor eye (`phase_error_ps`).
Each run starts from rest (uic), because the lane has no DC operating point that ngspice can
find, with the clock corrector's nodes preset near half the supply (doc/notes/lane.rst).

A short run proves no low error rate: each corner compares 127 bits, and ngspice's devices
are silent in transient, so the lane shows no noise.
