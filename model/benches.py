import re

import numpy as np

from tramline import cpu, lane_deck, prbs
from tramline.netlist import NetlistError
from tramline.spice import Deck, SimulationError, level_files, run, run_deck
from tramline.stimulus import UI, code_bits, code_drivers, kit_inverter, pwl_points, pwl_source, trim_bits
from tramline.timing import crossings
from tramline.wrdata import read_wrdata

from model import admittance
from model.columns import read_columns

EDGE = 30e-12
NEIGHBOUR_EDGE = 40e-12
PULSE_STEP = 10e-12
PULSE_SPAN_UI = 14
FIXTURE_OHM = 50
BIT_CODES = [0] + [sign * 2 ** bit for bit in range(6) for sign in (-1, 1)]
CHECK_CODES = [-63, -47, -31, -3, 3, 31, 47, 63]
SPINE_BITS = 16
ADMITTANCE_PER_DECADE = 10
CPU = {"seconds": 0.0}


def timed(function, *args, **kwargs):
    """Run one simulation and add its CPU time to the bench's total."""
    start = cpu.children_seconds()
    try:
        return function(*args, **kwargs)
    finally:
        CPU["seconds"] += cpu.children_seconds() - start


def control_text(deck, lines):
    """The deck with its own control block in place of Deck's single analysis."""
    text = deck.text("", [], "unused")
    head = text[:text.index("\n.control\n")]
    return "\n".join([head, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "option numdgt=9", *lines, ".endc", ".end", ""])


def run_control(deck, name, lines):
    workdir = deck.corner.workdir
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / f"{name}.sp").write_text(control_text(deck, lines))
    return timed(run_deck, workdir, name)


def run_analysis(deck, name, analysis, saves):
    return read_wrdata(timed(run, deck, name, analysis, saves))


def supplies(deck, *pairs):
    deck.add(*[f"v{node} {node} 0 {{{level}}}" for node, level in pairs])


def front_end(corner):
    """How the corner's netlist holds rx_frontend, in words for the views and the link model."""
    if any(path.name == "rx_frontend.spice" for path in level_files(corner.netlist)):
        return "schematic with estimated wire loads"
    return "extracted front end and the other cells' schematics"


# driver and receiver pins

def iv_deck(corner):
    """Driver pulling up, pulling down and in high impedance, and the receiver, with the pad swept."""
    deck = Deck("tram-line model: pin I-V", corner)
    supplies(deck, ("sup", "vdd"))
    deck.add("vsweep sweep 0 0")
    for name, din, oe in (("up", 1, 1), ("down", 0, 1), ("off", 0, 0)):
        deck.add(*code_drivers(name, [f"din_{name}", f"oe_{name}"], [din, oe], "sup", corner.vdd))
        deck.add(f"xdriver_{name} din_{name} oe_{name} pad_{name} sup 0 tx_driver",
                 f"xesd_{name} pad_{name} sup 0 pad_esd",
                 f"vpin_{name} sweep pad_{name} 0")
    deck.add("xesd_rx pad_rx sup 0 pad_esd",
             "vclock_rx clock_rx 0 0",
             *code_drivers("trim", TRIM_NODES, trim_bits(0), "sup", corner.vdd),
             f"xfrontend pad_rx tia_out ref clock_rx clock_rx {TRIM_PINS} {TRIM_PINS}",
             "+ q_even qb_even q_odd qb_odd sup 0 rx_frontend",
             "vpin_rx sweep pad_rx 0")
    return deck


TRIM_NODES = [f"trim{bit}" for bit in range(6, -1, -1)]
TRIM_PINS = " ".join(TRIM_NODES)


def pin_iv(corner, low=-1.4, high=2.6, step=0.02):
    """Current into each pin (A) against pad voltage, over -vdd to 2 vdd of every corner."""
    names = ("up", "down", "off", "rx")
    # each ammeter carries the pin's current from the sweep node into the pin
    lines = [f"dc vsweep {low:.6g} {high + step / 2:.6g} {step:.6g}",
             *[f"let into_{name} = i(vpin_{name})" for name in names],
             "wrdata pin_iv.txt " + " ".join(f"into_{name}" for name in names)]
    run_control(iv_deck(corner), "pin_iv", lines)
    columns = read_columns(corner.workdir / "pin_iv.txt")
    return {"voltage": columns["scale"], **{name: columns[f"into_{name}"] for name in names}}


def vt_deck(corner, rise_at, fall_at):
    deck = Deck("tram-line model: driver V-t into the fixtures", corner)
    supplies(deck, ("sup", "vdd"))
    levels = [corner.vdd, 0.0, corner.vdd]
    deck.add(*pwl_source("din_source", "din_n", pwl_points(levels, [0.0, rise_at, fall_at], EDGE)))
    deck.add(kit_inverter("din_source", "din", "din_n", "sup", 2))
    deck.add(*code_drivers("oe", ["oe"], [1], "sup", corner.vdd))
    for name, level in (("ground", "0"), ("supply", "sup")):
        deck.add(f"xdriver_{name} din oe pad_{name} sup 0 tx_driver",
                 f"xesd_{name} pad_{name} sup 0 pad_esd",
                 f"rfixture_{name} pad_{name} {level} {FIXTURE_OHM}")
    return deck


def driver_vt(corner):
    """Pad voltage into 50 ohm to ground and to the supply, for a rising then a falling input."""
    rise_at, fall_at, stop = 0.5e-9, 3.0e-9, 5.5e-9
    waves = run_analysis(vt_deck(corner, rise_at, fall_at), "driver_vt",
                         f".tran 1p {stop * 1e12:.0f}p 0 2p", ["v(din)", "v(pad_ground)", "v(pad_supply)"])
    time = waves["time"]
    rising = crossings(time, waves["v(din)"], corner.vdd / 2, +1)
    falling = crossings(time, waves["v(din)"], corner.vdd / 2, -1)
    if rising.size != 1 or falling.size != 1:
        raise SimulationError("driver V-t: the driver input did not make exactly one edge each way")
    return {"time": time, "ground": waves["v(pad_ground)"], "supply": waves["v(pad_supply)"],
            "rise_at": float(rising[0]), "fall_at": float(falling[0])}


def pin_capacitance(corner, frequency=100e6):
    """Pin capacitance (F) of the driver in high impedance at FREQUENCY, and the receiver's pad
    capacitance fitted over the admittance band, both pins at their own bias."""
    deck = Deck("tram-line model: pin capacitance", corner)
    supplies(deck, ("sup", "vdd"))
    deck.add(*code_drivers("off", ["din_off", "oe_off"], [0, 0], "sup", corner.vdd))
    deck.add("xdriver din_off oe_off pad_tx sup 0 tx_driver",
             "xesd_tx pad_tx sup 0 pad_esd",
             "rbias_tx pad_tx mid 1e9",
             "vmid mid 0 {vdd/2}",
             "iprobe_tx 0 pad_tx dc 0 ac 1",
             "xesd_rx pad_rx sup 0 pad_esd",
             "vclock_rx clock_rx 0 0",
             *code_drivers("trim", TRIM_NODES, trim_bits(0), "sup", corner.vdd),
             f"xfrontend pad_rx tia_out ref clock_rx clock_rx {TRIM_PINS} {TRIM_PINS}",
             "+ q_even qb_even q_odd qb_odd sup 0 rx_frontend",
             "iprobe_rx 0 pad_rx dc 0 ac 1")

    # ten points a decade from 10 MHz, so that one lies within 0.3 % of 100 MHz
    saves = [f"{part}(v({node}))" for node in ("pad_tx", "pad_rx") for part in ("real", "imag")]
    lines = [f"ac dec {ADMITTANCE_PER_DECADE} 10e6 {admittance.BAND[1]:g}",
             "wrdata pin_capacitance.txt " + " ".join(saves)]
    run_control(deck, "pin_capacitance", lines)
    columns = read_columns(corner.workdir / "pin_capacitance.txt")
    sweep = columns["scale"]
    nearest = int(np.argmin(np.abs(sweep - frequency)))
    if abs(sweep[nearest] / frequency - 1) > 0.01:
        raise SimulationError(f"the admittance sweep has no point at {frequency:g} Hz")
    impedance = {node: columns[f"real(v({node}))"] + 1j * columns[f"imag(v({node}))"]
                 for node in ("pad_tx", "pad_rx")}
    if np.any(impedance["pad_rx"] == 0) or np.any(impedance["pad_tx"] == 0):
        raise SimulationError("a pin's impedance is zero in the admittance sweep")
    y_tx = 1 / impedance["pad_tx"][nearest]
    y_rx = 1 / impedance["pad_rx"]
    band, y_band = admittance.in_band(sweep, y_rx)
    fit = admittance.fit_pad(band, y_band)
    omega = 2 * np.pi * sweep[nearest]
    return {"c_tx": float(y_tx.imag / omega), "c_rx": fit["c"], "rx_fit": fit,
            "c_rx_at_100mhz": float(y_rx[nearest].imag / omega),
            "rx_frequency": band.tolist(), "rx_admittance": [[float(y.real), float(y.imag)] for y in y_band]}


def printed(log, name):
    """A value that ngspice printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, flags=re.M)
    if len(found) != 1:
        raise SimulationError(f"ngspice printed {len(found)} values of {name}")
    # a value of an ac plot prints as real,imaginary
    real, _, imaginary = found[0].partition(",")
    if imaginary and float(imaginary) != 0:
        raise SimulationError(f"{name} is complex: {found[0]}")
    return float(real)


# channel

PORTS = ["a1", "v1", "b1", "a2", "v2", "b2"]


def channel_ac(corner, points=5001, stop=100e9):
    """Six-port S-parameters of the interposer model against 50 ohm, one driven port a copy.

    Returns the frequencies (the first at 1 Hz stands for dc) and S as (frequency, 6, 6).
    """
    deck = Deck("tram-line model: interposer S-parameters", corner)
    for driven, port in enumerate(PORTS):
        nodes = [f"p{driven}_{name}" for name in PORTS]
        deck.add(f"xline{driven} {' '.join(nodes)} 0 interposer")
        for index, node in enumerate(nodes):
            if index == driven:
                deck.add(f"vsource{driven} source{driven} 0 dc 0 ac 1",
                         f"rsource{driven} source{driven} {node} {FIXTURE_OHM}")
            else:
                deck.add(f"rend{driven}_{index} {node} 0 {FIXTURE_OHM}")
    saves = []
    for driven in range(6):
        for name in PORTS:
            saves += [f"real(v(p{driven}_{name}))", f"imag(v(p{driven}_{name}))"]
    lines = [f"ac lin {points} 1 {stop:g}", "wrdata channel_ac.txt " + " ".join(saves)]
    run_control(deck, "channel_ac", lines)
    waves = read_columns(corner.workdir / "channel_ac.txt")
    frequency = waves["scale"]
    s = np.zeros((frequency.size, 6, 6), dtype=complex)
    for driven in range(6):
        for index, name in enumerate(PORTS):
            node = f"p{driven}_{name}"
            voltage = waves[f"real(v({node}))"] + 1j * waves[f"imag(v({node}))"]
            # a 1 V source behind 50 ohm launches a wave of 0.5 V into a matched port
            s[:, index, driven] = 2 * voltage - (1.0 if index == driven else 0.0)
    return frequency, s


def channel_pulse(corner, width=UI, stop=12e-9):
    """Far-end voltage for a 1 V pulse of one UI behind 50 ohm at the near end, other ports in 50 ohm."""
    deck = Deck("tram-line model: interposer pulse", corner)
    start = 1e-9
    deck.add(*pwl_source("pulse", "source", [(0, 0), (start - EDGE / 2, 0), (start + EDGE / 2, 1.0),
                                             (start + width - EDGE / 2, 1.0), (start + width + EDGE / 2, 0)]))
    deck.add("rsource source v1 50", "xline a1 v1 b1 a2 v2 b2 0 interposer",
             *[f"rend_{name} {name} 0 {FIXTURE_OHM}" for name in PORTS if name != "v1"])
    waves = run_analysis(deck, "channel_pulse", f".tran 1p {stop * 1e12:.0f}p 0 2p", ["v(source)", "v(v2)"])
    return {"time": waves["time"] - start, "source": waves["v(source)"], "far": waves["v(v2)"], "start": start}


# data path

def data_deck(corner, victim, neighbour_a, neighbour_b, oe_off_at):
    """Driver, interposer and receive front end, with bench neighbours behind 200 ohm and 50 ohm.

    victim and neighbours are (levels, times) of their sources; the front end's slicers are held in
    reset, so the tia and replica carry their real loads.
    """
    vdd_tx = corner.vdd_tx
    deck = Deck(f"tram-line model: data path at {corner.name}", corner, klu=True)
    # trapezoidal integration stopped on the quiet line before the neighbour pulses (timestep too small)
    deck.add(".option method=gear")
    supplies(deck, ("vsrc_tx", "vdd_tx"), ("vsrc_rx", "vdd"), ("vdd_tx_data", "vdd_tx"), ("vdd_bit", "vdd"),
             ("vdd_neighbour", "vdd"))
    deck.add("vneighbour_end neighbour_end 0 {vdd/2}")
    levels, times = victim
    deck.add(*pwl_source("data_source", "din_n", pwl_points([vdd_tx - v for v in levels], times, EDGE)))
    deck.add(kit_inverter("data_source", "din", "din_n", "vsrc_tx", 2))
    deck.add(*pwl_source("oe_source", "oe_n", [(0, 0.0), (oe_off_at - EDGE / 2, 0.0),
                                              (oe_off_at + EDGE / 2, vdd_tx)]))
    deck.add(kit_inverter("oe_source", "oe", "oe_n", "vsrc_tx", 1))
    for side, (side_levels, side_times) in (("a", neighbour_a), ("b", neighbour_b)):
        deck.add(*pwl_source(f"{side}_source", f"{side}_source", pwl_points(side_levels, side_times,
                                                                           NEIGHBOUR_EDGE)))
        deck.add(f"r{side}_tx {side}_source {side}_tx 200",
                 f"r{side}_rx {side}_rx neighbour_end 50",
                 f"xesd_{side}_tx {side}_tx vdd_neighbour 0 pad_esd",
                 f"xesd_{side}_rx {side}_rx vdd_neighbour 0 pad_esd")
    deck.add(*code_drivers("trim", TRIM_NODES, trim_bits(0), "vsrc_rx", corner.vdd))
    deck.add("xdriver din oe pad_tx vdd_tx_data 0 tx_driver",
             "xesd_tx pad_tx vdd_tx_data 0 pad_esd",
             "xwire a_tx pad_tx b_tx a_rx pad_rx b_rx 0 interposer",
             "xesd_rx pad_rx vdd_bit 0 pad_esd",
             "vslicer_clock slicer_clock 0 0",
             f"xfrontend pad_rx tia_out ref slicer_clock slicer_clock {TRIM_PINS} {TRIM_PINS}",
             "+ q_even qb_even q_odd qb_odd vdd_bit 0 rx_frontend")
    lines = lane_deck.line_nodes("xwire") + ["pad_tx", "a_tx", "b_tx", "a_rx", "b_rx"]
    deck.add(*lane_deck.bias_presets(deck, [("pad_rx", "tia_out", "xfrontend.xtia")], [("ref", "xfrontend.xreplica")],
                                     lines))
    return deck


class DataPlan:
    """Times of the data-path run: PRBS with the neighbours switching, then isolated pulses, then idle."""

    def __init__(self, prbs_bits=64, gap_ui=PULSE_SPAN_UI):
        self.launch = 2e-9
        self.prbs_bits = prbs_bits
        self.bits = prbs.prbs7(prbs_bits)
        self.quiet = self.launch + (prbs_bits + 10) * UI
        self.victim_at = self.quiet + 2 * UI
        self.a_at = self.victim_at + gap_ui * UI
        self.b_at = self.a_at + gap_ui * UI
        self.idle_at = self.b_at + gap_ui * UI
        self.stop = self.idle_at + 10 * UI

    def victim(self, vdd_tx):
        levels = [vdd_tx * b for b in self.bits] + [0.0, vdd_tx, 0.0]
        times = [self.launch + k * UI for k in range(self.prbs_bits)]
        times += [self.launch + self.prbs_bits * UI, self.victim_at, self.victim_at + UI]
        return levels, times

    def neighbour(self, side, vdd_tx):
        bits = lane_deck.neighbour_bits(self.prbs_bits, side)
        at = self.a_at if side == "a" else self.b_at
        levels = [vdd_tx * b for b in bits] + [0.0, vdd_tx, 0.0]
        times = [self.launch + k * UI for k in range(self.prbs_bits)]
        times += [self.launch + self.prbs_bits * UI, at, at + UI]
        levels[0:0], times[0:0] = [0.0], [0.0]
        times[1] = max(times[1], NEIGHBOUR_EDGE)
        return levels, times


def data_path(corner, plan=None):
    plan = plan or DataPlan()
    victim = plan.victim(corner.vdd_tx)
    victim = ([0.0] + victim[0], [0.0] + victim[1])
    deck = data_deck(corner, victim, plan.neighbour("a", corner.vdd_tx), plan.neighbour("b", corner.vdd_tx),
                     plan.idle_at)
    saves = ["v(din)", "v(pad_rx)", "v(tia_out)", "v(ref)"]
    waves = run_analysis(deck, "data_path", f".tran 1p {plan.stop * 1e12:.0f}p 0 {PULSE_STEP * 1e12:g}p uic",
                         saves)
    return plan, waves


def small_signal(corner):
    """Tia transfer from pad voltage to slicer input, and the noise at the slicer input, on the whole line.

    The driver holds the line low and the probe source sits between its pin and the pad, so the line,
    the pads and the tia keep their real impedances.
    """
    deck = Deck(f"tram-line model: small signal at {corner.name}", corner)
    supplies(deck, ("vsrc_tx", "vdd_tx"), ("vdd_tx_data", "vdd_tx"), ("vdd_bit", "vdd"), ("vdd_neighbour", "vdd"))
    deck.add("vneighbour_end neighbour_end 0 {vdd/2}")
    deck.add(*code_drivers("data", ["din", "oe"], [0, 1], "vsrc_tx", corner.vdd_tx))
    deck.add(*code_drivers("trim", TRIM_NODES, trim_bits(0), "vdd_bit", corner.vdd))
    for side in ("a", "b"):
        deck.add(f"r{side}_tx {side}_tx 0 200", f"r{side}_rx {side}_rx neighbour_end 50",
                 f"xesd_{side}_tx {side}_tx vdd_neighbour 0 pad_esd",
                 f"xesd_{side}_rx {side}_rx vdd_neighbour 0 pad_esd")
    deck.add("xdriver din oe pin_tx vdd_tx_data 0 tx_driver",
             "vprobe pin_tx pad_tx dc 0 ac 1",
             "xesd_tx pad_tx vdd_tx_data 0 pad_esd",
             "xwire a_tx pad_tx b_tx a_rx pad_rx b_rx 0 interposer",
             "xesd_rx pad_rx vdd_bit 0 pad_esd",
             "vslicer_clock slicer_clock 0 0",
             f"xfrontend pad_rx tia_out ref slicer_clock slicer_clock {TRIM_PINS} {TRIM_PINS}",
             "+ q_even qb_even q_odd qb_odd vdd_bit 0 rx_frontend")

    # a second front end at its own quiescent point, the middle of the swing, for the transfer
    deck.add("xesd_quiet pad_quiet vdd_bit 0 pad_esd",
             "iprobe_quiet 0 pad_quiet dc 0 ac 1",
             f"xfrontend_quiet pad_quiet tia_quiet ref_quiet slicer_clock slicer_clock {TRIM_PINS} {TRIM_PINS}",
             "+ q_even_quiet qb_even_quiet q_odd_quiet qb_odd_quiet vdd_bit 0 rx_frontend")
    lines = ["ac dec 40 1e6 40e9",
             "let transfer = (v(ref_quiet) - v(tia_quiet)) / v(pad_quiet)",
             "let transfer_re = real(transfer)",
             "let transfer_im = imag(transfer)",
             "wrdata tia_transfer.txt transfer_re transfer_im",
             "noise v(ref, tia_out) vprobe dec 20 1e6 40e9",
             "setplot noise2",
             "let noise_uv = onoise_total * 1e6",
             "print noise_uv"]
    log = run_control(deck, "small_signal", lines)
    waves = read_columns(corner.workdir / "tia_transfer.txt")
    frequency = waves["scale"]
    return {"frequency": frequency, "transfer": waves["transfer_re"] + 1j * waves["transfer_im"],
            "noise_v": printed(log, "noise_uv") * 1e-6}


# slicer trim

TRIM_SETTLE = 1.0e-9
TRIM_PERIOD = 1e-9
TRIM_UPDATE = (0.6e-9, 0.8e-9)
TRIM_CLEAR = (0.85e-9, 0.95e-9)


TRIM_TRANSIMPEDANCE = 220.0
ODD_PINS = " ".join("level_high" if bit else "level_low" for bit in trim_bits(0))


def frontend_pins(index, even_pins, odd_pins, clock, clock_b):
    return [f"xfrontend{index} in{index} tia{index} ref{index} {clock} {clock_b} {even_pins} {odd_pins}",
            f"+ q{index} qb{index} q_odd{index} qb_odd{index} sup 0 rx_frontend"]


def trim_bias(corner, codes, guesses):
    """Every node voltage of each front end at its first level and its own codes, with its
    slicers in reset, by the names that ngspice gives them."""
    deck = Deck(f"tram-line model: trim bias at {corner.name}", corner)
    supplies(deck, ("sup", "vdd"))
    odd = " ".join("sup" if bit else "0" for bit in trim_bits(0))
    for index, (code, guess) in enumerate(zip(codes, guesses)):
        even = " ".join("sup" if bit else "0" for bit in trim_bits(code))
        deck.add(f"iinput{index} 0 in{index} dc {guess / TRIM_TRANSIMPEDANCE:.6e}",
                 *frontend_pins(index, even, odd, "0", "0"))
    return node_voltages(run_control(deck, "trim_bias", ["op", "print all"]))


def node_voltages(log):
    """Node voltages of an operating point that ngspice printed with 'print all'.

    Branch currents and the inner nodes of the kit's compiled models carry a '#' and are left
    out; a node printed twice or a value that is not a finite number fails.
    """
    voltages = {}
    for name, value in re.findall(r"^(\S+) = (\S+)$", log, flags=re.M):
        if "#" in name:
            continue
        if name in voltages:
            raise SimulationError(f"operating point: {name} printed twice")
        try:
            voltages[name] = float(value)
        except ValueError:
            raise SimulationError(f"operating point: {name} = {value} is not a number") from None
        if not np.isfinite(voltages[name]):
            raise SimulationError(f"operating point: {name} = {value}")
    if not voltages:
        raise SimulationError("operating point: no node voltages printed")
    return voltages


def trim_presets(deck, count, bias):
    """.ic values of every node of the count front ends of deck, from bias (trim_bias).

    The names are those of the netlist that deck simulates, with the inner node of every
    cap_cmim, and each must have a value in bias. q and qb start cleared, as before every
    evaluation.
    """
    try:
        hierarchy = deck.hierarchy()
    except NetlistError as error:
        raise SimulationError(f"trim presets: {error}") from None
    presets = {}
    for index in range(count):
        inside = f"xfrontend{index}."
        nodes = [f"in{index}", f"tia{index}", f"ref{index}"]
        nodes += sorted(node for node in hierarchy.nodes if node.startswith(inside))
        nodes += sorted(f"{path}.1" for path, _ in hierarchy.caps if path.startswith(inside))
        missing = [node for node in nodes if node not in bias]
        if missing:
            raise SimulationError(f"trim presets: no bias for {len(missing)} nodes of front end {index}, "
                                  f"first {missing[0]}")
        presets.update({node: bias[node] for node in nodes})
        presets.update({f"q{index}": 0.0, f"qb{index}": deck.corner.vdd,
                        f"q_odd{index}": 0.0, f"qb_odd{index}": deck.corner.vdd})
    return presets


def trim_deck(corner, codes, guesses, half_window, steps, bias):
    """One rx_frontend for each code, its even slicer at the code and its odd slicer at code 0 on
    clkb, with the tia's input driven by a bench current.

    The current is level_k / 220 ohm. A bench integrator moves level_k after every decision by
    half the previous step, down after a one and up after a zero, so every slicer runs its own
    bisection in one transient. Every evaluation starts from a low q, as in the slicer bench.
    The run starts from rest (uic) with every node of the front ends preset from bias (from
    trim_bias), q cleared on every slicer and each level at its guess.
    """
    deck = Deck(f"tram-line model: slicer trim at {corner.name}", corner, klu=True)
    # trapezoidal integration stopped at fast on the first clock edge (timestep too small)
    deck.add(".option method=gear")
    supplies(deck, ("sup", "vdd"))
    deck.add("vlevel_high level_high_n 0 0", kit_inverter("level_high", "level_high", "level_high_n", "sup", 4),
             "vlevel_low level_low_n 0 {vdd}", kit_inverter("level_low", "level_low", "level_low_n", "sup", 4))
    clock = [(0.0, 0.0)]
    update = [(0.0, 0.0)]
    ramp = TRIM_UPDATE[1] - TRIM_UPDATE[0]
    for step in range(steps):
        rise = TRIM_SETTLE + step * TRIM_PERIOD
        clock += [(rise, 0.0), (rise + EDGE, corner.vdd), (rise + TRIM_PERIOD / 2, corner.vdd),
                  (rise + TRIM_PERIOD / 2 + EDGE, 0.0)]
        rate = half_window / 2 ** (step + 1) / (0.75 * ramp)
        update += [(rise + TRIM_UPDATE[0], 0.0), (rise + TRIM_UPDATE[0] + 0.25 * ramp, rate),
                   (rise + TRIM_UPDATE[1] - 0.25 * ramp, rate), (rise + TRIM_UPDATE[1], 0.0)]
    # q is cleared before every evaluation, because at slow a large negative code resolves only as
    # the clock falls and an unresolved latch leaves q at the previous decision
    clear = [(0.0, 0.0)]
    for step in range(steps):
        rise = TRIM_SETTLE + step * TRIM_PERIOD
        clear += [(rise - TRIM_PERIOD + TRIM_CLEAR[0], 0.0), (rise - TRIM_PERIOD + TRIM_CLEAR[0] + EDGE, 1.0),
                  (rise - TRIM_PERIOD + TRIM_CLEAR[1], 1.0), (rise - TRIM_PERIOD + TRIM_CLEAR[1] + EDGE, 0.0)]
    deck.add(*pwl_source("clock", "clock_source", clock))
    deck.add(*pwl_source("update", "update", update))
    deck.add(*pwl_source("clear", "clear", clear),
             ".model clear_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12")
    deck.add(kit_inverter("clock_a", "clock_mid", "clock_source", "sup", 8),
             kit_inverter("clock_b", "clock_fan", "clock_mid", "sup", 16))
    initial = []
    for index, code in enumerate(codes):
        # each front end has its own driver and clock_split as in rx_bit, with the deserialisers'
        # clock inputs beside its slicers; a shared buffer slowed the edge and moved the trip point
        # by 23 mV at slow, and splits on one node fight through their pass gates
        deck.add(kit_inverter(f"clock{index}_a", f"clock{index}_n", "clock_fan", "sup", 4),
                 kit_inverter(f"clock{index}_b", f"clock{index}_fine", f"clock{index}_n", "sup", 8),
                 f"xclock{index}_split clock{index}_fine clock{index} clock{index}_b clock{index}_mid sup 0 clock_split",
                 f"cclock{index} clock{index} 0 15f",
                 f"cclock{index}_b clock{index}_b 0 15f")
        pins = " ".join("level_high" if bit else "level_low" for bit in trim_bits(code))
        deck.add(f"clevel{index} level{index} 0 1",
                 f"bstep{index} 0 level{index} i=-v(update)*tanh(20*(v(q{index})-v(qb{index})))",
                 f"binput{index} 0 in{index} i=v(level{index})/{TRIM_TRANSIMPEDANCE:g}",
                 *frontend_pins(index, pins, ODD_PINS, f"clock{index}", f"clock{index}_b"),
                 f"sclear_q{index} q{index} 0 clear 0 clear_switch",
                 f"sclear_qb{index} qb{index} sup clear 0 clear_switch",
                 kit_inverter(f"load_q{index}", f"load_q{index}_out", f"q{index}", "sup", 1),
                 kit_inverter(f"load_qb{index}", f"load_qb{index}_out", f"qb{index}", "sup", 1),
                 kit_inverter(f"load_q_odd{index}", f"load_q_odd{index}_out", f"q_odd{index}", "sup", 1),
                 kit_inverter(f"load_qb_odd{index}", f"load_qb_odd{index}_out", f"qb_odd{index}", "sup", 1))
        initial.append(f"v(level{index})={guesses[index]:.6f}")
    for start in range(0, len(initial), 8):
        deck.add(".ic " + " ".join(initial[start:start + 8]))

    # the operating point of 21 extracted front ends failed at fast after gmin and source
    # stepping, so the run starts from rest. Every front-end node is preset, because the tia and
    # replica dividers settle over tens of ns and a bare start held the common mode 35 mV low.
    # The inner nodes of the kit's compiled models take no .ic and still kick the tia's gate by
    # about 5 mV at fast.
    deck.add(*lane_deck.ic_lines(list(trim_presets(deck, len(codes), bias).items())))
    return deck


def trip_points(corner, codes, half_window=0.1, steps=9, slope=-2.1e-3):
    """Trip point (V, inp - inn) of each code from the parallel bisection of trim_deck.

    The window starts around a straight guess of the trim curve. Returns the codes, their trip
    points and whether the slicer decided the same way at every level it was given.
    """
    codes = list(codes)
    guesses = [slope * code for code in codes]
    deck = trim_deck(corner, codes, guesses, half_window, steps, trim_bias(corner, codes, guesses))
    stop = TRIM_SETTLE + steps * TRIM_PERIOD
    count = len(codes)
    saves = [f"v(level{index})" for index in range(count)]
    saves += [f"v(ref{index})" for index in range(count)] + [f"v(tia{index})" for index in range(count)]
    waves = run_analysis(deck, "trim_curve", f".tran 1p {stop * 1e12:.0f}p 0 100p uic", saves)
    # the trip point is read at the slicer's own inputs, which the tia sets from the last level
    trip = np.array([waves[f"v(ref{index})"][-1] - waves[f"v(tia{index})"][-1] for index in range(count)])
    if not np.all(np.isfinite(trip)) or trip.size != count:
        raise SimulationError("trim curve: trip points missing")
    rises = TRIM_SETTLE + TRIM_PERIOD * np.arange(steps + 1)
    history = [np.interp(rises, waves["time"], waves[f"v(level{index})"]) for index in range(count)]
    return np.asarray(codes), trip, one_way(history)


def one_way(history):
    """Whether every decision moved a code's level the same way (rows of levels at each clock).

    A late first decision takes only part of its step, so a level can end short of the window's
    edge and still have gone one way throughout.
    """
    history = np.asarray(history, dtype=float)
    if history.ndim != 2 or history.shape[1] < 3 or not np.all(np.isfinite(history)):
        raise SimulationError(f"trim curve: level history of shape {history.shape} is not usable")
    moves = np.sign(np.diff(history, axis=1))
    if np.any(moves == 0):
        raise SimulationError("trim curve: a decision left its level where it was")
    return np.all(moves == moves[:, :1], axis=1)


# clock delays

def delay_deck(corner, fine_codes, line=True, copies=True):
    """delay_coarse for its tap delays, sixteen delay_fine at fine codes 0 to 15 on one node with
    their clock splits and loads, and the clock spine to sixteen delay_fine inputs.

    line=False leaves out delay_coarse and the delay_fine on its output, copies=False the
    delay_fine copies on the lumped node and on the spine; the inverters and the spine driver
    that load clock_in stay in both.
    """
    deck = Deck(f"tram-line model: clock delays at {corner.name}", corner, klu=True)
    supplies(deck, ("sup", "vdd"))
    period = 2 * UI
    points = [(0.0, 0.0)]
    for cycle in range(4):
        start = 0.5e-9 + cycle * period
        points += [(start, 0.0), (start + EDGE, corner.vdd), (start + UI, corner.vdd), (start + UI + EDGE, 0.0)]
    deck.add(*pwl_source("clock", "clock_source", points))
    deck.add(kit_inverter("clock_a", "clock_mid", "clock_source", "sup", 2),
             kit_inverter("clock_b", "clock_in", "clock_mid", "sup", 4))
    if line:
        deck.add(*code_drivers("sel", [f"sel{bit}" for bit in (4, 3, 2, 1, 0)], code_bits(0, 5), "sup",
                               corner.vdd))
        deck.add("xcoarse clock_in coarse_out sel4 sel3 sel2 sel1 sel0 sup 0 delay_coarse",
                 "xcoarse_load coarse_out coarse_fine fine_zero3 fine_zero2 fine_zero1 fine_zero0 sup 0 delay_fine")
    deck.add(*code_drivers("fine", ["fine_zero3", "fine_zero2", "fine_zero1", "fine_zero0"], code_bits(0, 4),
                           "sup", corner.vdd))

    # fine codes on one node
    deck.add(kit_inverter("lumped_a", "lumped_mid", "clock_in", "sup", 4),
             kit_inverter("lumped_b", "lumped", "lumped_mid", "sup", 8))
    for code in fine_codes if copies else []:
        pins = [f"fine{code}_{bit}" for bit in (3, 2, 1, 0)]
        deck.add(*code_drivers(f"fine{code}", pins, code_bits(code, 4), "sup", corner.vdd))
        deck.add(f"xfine{code} lumped lumped_fine{code} {' '.join(pins)} sup 0 delay_fine",
                 *clock_split(f"fine{code}", f"lumped_fine{code}"))

    # the spine as rx_clock drives it, a delay_fine input at each bit, the lane's bit at the far end
    taps = " ".join(f"spine{bit + 1}" for bit in range(SPINE_BITS))
    deck.add("xspine_drive spine0 clock_in sup 0 sg13g2_buf_16", f"xspine spine0 {taps} 0 spine")
    for bit in range(SPINE_BITS if copies else 0):
        deck.add(f"xspine_fine{bit} spine{bit + 1} spine_fine{bit} fine_zero3 fine_zero2 fine_zero1 fine_zero0"
                 " sup 0 delay_fine")
    return deck


def clock_split(tag, node):
    """The bit's clock split of rx_bit, with the slicers and deserialisers as their clock loads."""
    return [f"x{tag}_split {node} {tag}_clk {tag}_clkb {tag}_mid sup 0 clock_split",
            f"c{tag}_clk {tag}_clk 0 55f",
            f"c{tag}_clkb {tag}_clkb 0 55f"]


def clock_delays(corner, fine_codes=range(16), taps=32):
    """Waveforms of the line's taps, and of the fine codes and the spine, from two runs.

    One edge takes about 3.5 ns to reach the last tap at slow, while the fine codes and the spine
    are read within a clock period of it, so the thirty-two delay_fine copies run for 1.8 ns only
    and the line for 4.8 ns without them.
    """
    fine_codes = list(fine_codes)
    saves = ["v(clock_in)"] + [f"v(xcoarse.u{tap})" for tap in range(taps)]
    stop = 0.5e-9 + 4.3e-9
    line = run_analysis(delay_deck(corner, fine_codes, copies=False), "clock_taps",
                        f".tran 1p {stop * 1e12:.0f}p 0 5p", saves)
    saves = ["v(spine0)", "v(lumped)"]
    saves += [f"v(spine{bit + 1})" for bit in range(SPINE_BITS)]
    saves += [f"v(fine{code}_clk)" for code in fine_codes]
    stop = 0.5e-9 + 1.3e-9
    copies = run_analysis(delay_deck(corner, fine_codes, line=False), "clock_fine",
                          f".tran 1p {stop * 1e12:.0f}p 0 5p", saves)
    return line, copies


# whole lane for the aperture and the clock latency

CLOCK_HOPS = [("v(cin)", -1), ("v(xlane.xclock.clk_square)", +1), ("v(xlane.clk_coarse)", +1),
              ("v(xlane.clk_bit)", +1)]


def lane_aperture(corner, count=50, start=-250e-12, step=14e-12):
    """The lane's aperture run: its transitions slide 14 ps a bit, so over the 40 bits after the
    first 10 each slicer sees them cross 560 ps, more than a UI, wherever its clock lands.

    Returns the waveforms, the sampling instants and the settled clock front's presets.
    """
    levels, times = lane_deck.sliding_pattern(count, corner.vdd_tx, start, step)
    saves = list(dict.fromkeys(lane_deck.PROBES + [node for node, _ in CLOCK_HOPS]))
    with cpu.part("aperture clock settling"):
        corrector = timed(lane_deck.settled_clock, corner, "aperture_clock_settle")
    waves = timed(lane_deck.simulate, corner, lane_deck.Codes(0, 0), "aperture", levels, times, count, saves,
                  drift_figure="aperture_vb_drift_mv", corrector=corrector)
    instants = lane_deck.sampling_instants(waves, corner.vdd, lane_deck.LAUNCH + 10 * UI)
    return waves, instants, corrector
