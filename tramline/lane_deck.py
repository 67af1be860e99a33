from dataclasses import dataclass

import numpy as np

from tramline import cpu, prbs
from tramline.spice import Deck, SimulationError, operating_point, run, run_deck
from tramline.stimulus import (UI, nrz_source, pwl_source, pwl_points, clock_bits, kit_inverter,
                               code_bits, trim_bits, code_drivers)
from tramline.settle import change, drift_at_end, read_node_table
from tramline.timing import crossings, sample, decision_offset
from tramline.wrdata import read_wrdata

SETTLE, COMPARED, DRAIN = 16, 127, 24
LAUNCH = 2e-9
EDGE = 30e-12
NEIGHBOUR_EDGE = 40e-12
NEIGHBOUR_SHIFT = {"a": 42, "b": 85}
RESET_RELEASE = 6e-9
CORRECTOR_NODES = ("a", "vb", "vt", "avgp", "avgn", "xcb.1", "xcp.1", "xcn.1", "xcc.1")
LINE_SECTIONS = 20

# the forwarded clock runs from time zero and the data waits for LAUNCH, a whole number of periods
CLOCK_LEAD = round(LAUNCH / UI)
CLOCK_SETTLE_RUN = 300e-9
CLOCK_SETTLE_RUNS = 3
CLOCK_SETTLE_SPAN = 100e-9
CLOCK_SETTLE_LIMIT = 1e-3
CLOCK_SETTLE_STEP = 20e-12

# nodes of the clock front that the settling run hands to the lane, and their names in the lane
CLOCK_FRONT_IN_LANE = {"pad_clock_rx": "xlane.pad_clock_rx", "tia_out": "xlane.xclock.tia_out",
                       "xtia.pg": "xlane.xclock.xtia.pg", "xtia.xc1.1": "xlane.xclock.xtia.xc1.1",
                       **{f"xbuffer.{node}": f"xlane.xclock.xbuffer.{node}" for node in CORRECTOR_NODES}}
VB = "v(xlane.xclock.xbuffer.vb)"

SEL = [f"sel{bit}" for bit in (4, 3, 2, 1, 0)]
FINE = [f"fine{bit}" for bit in (3, 2, 1, 0)]
TRIM_EVEN = [f"trim_even{bit}" for bit in range(6, -1, -1)]
TRIM_ODD = [f"trim_odd{bit}" for bit in range(6, -1, -1)]
Q_EVEN = [f"q_even{bit}" for bit in (3, 2, 1, 0)]
Q_ODD = [f"q_odd{bit}" for bit in (3, 2, 1, 0)]
SUPPLIES = {"vtx_data": ("vdd_tx_data", "data"), "vtx_clock": ("vdd_tx_clock", "clock"),
            "vrx_bit": ("vdd_bit", "data"), "vrx_clock": ("vdd_clock", "clock")}


@dataclass
class Codes:
    coarse: int
    fine: int
    trim_even: int = 0
    trim_odd: int = 0

    @property
    def walked(self):
        return 8 * self.coarse + self.fine


def bias_presets(deck, tias, replicas, lines=()):
    """.ic lines of bias_points."""
    return ic_lines(bias_points(deck, tias, replicas, lines))


def bias_points(deck, tias, replicas, lines=()):
    """Presets that start each tia (input node, output node, instance) and replica (output node,
    instance) of deck at the operating point of the cell alone, and the nodes of lines at the
    tia's input level.

    Every name is looked up in the netlist that deck simulates, so a flat extracted front end
    gets its own names, and a name that is not there fails. A cap_cmim holds its charge on an
    inner node behind 55 mohm, which a preset of its plate alone leaves at 0 V, so the inner node
    of every cap_cmim on a preset node is preset with it.
    """
    corner = deck.corner
    hierarchy = deck.hierarchy()
    bias = Deck(f"tram-line front-end bias at {corner.name}", corner)
    bias.add("vsupply supply 0 {vdd}", "xtia in out supply 0 tia", "xreplica ref supply 0 tia_replica")
    point = operating_point(bias, "frontend_bias", ["in", "out", "ref", "xtia.pg", "xreplica.pg"])

    presets = {}

    def preset(path, value):
        node = hierarchy.node(path)
        presets[node] = value
        for inner in hierarchy.cap_inner_nodes(node):
            presets[inner] = value

    for node in lines:
        preset(node, point["in"])
    for node, output, instance in tias:
        preset(node, point["in"])
        preset(output, point["out"])
        preset(f"{instance}.pg", point["xtia.pg"])
    for node, instance in replicas:
        preset(node, point["ref"])
        preset(f"{instance}.pg", point["xreplica.pg"])
    return list(presets.items())


def line_nodes(instance):
    """Inner nodes of an interposer instance. A line that starts at 0 V pulls the tia inputs down,
    and the kick reaches the pull-up gates through their coupling capacitors, which recover over
    hundreds of ns."""
    nodes = [f"{wire}m{k}" for wire in "avb" for k in range(1, LINE_SECTIONS + 1)]
    nodes += [f"{wire}_{k}" for wire in "avb" for k in range(1, LINE_SECTIONS)]
    return [f"{instance}.{node}" for node in nodes]


def ic_lines(presets):
    return [".ic " + " ".join(f"v({node})={value:.6f}" for node, value in presets[start:start + 6])
            for start in range(0, len(presets), 6)]


def neighbour_bits(count, side):
    return np.roll(prbs.prbs7(count + 127), -NEIGHBOUR_SHIFT[side])[:count]


def clock_source(bits, vdd_tx):
    """Forwarded clock at its normal period from time zero, rising at the pad on every even UI."""
    return [*nrz_source("clock_source", "cin_n", clock_bits(bits), 0.0, EDGE, vdd_tx, invert=True),
            kit_inverter("clock_source", "cin", "cin_n", "vsrc_tx", 2)]


def clock_front_deck(corner, stop, presets):
    """The lane's clock from its source to clk_buffer, on the same line, neighbours and loads.

    clk_buffer drives the first inverter of delay_coarse with that inverter's own load, and the
    dummy inverter on clkb, as in rx_clock; the rest of the line does not reach its input.
    """
    vdd_tx = corner.vdd_tx
    deck = Deck(f"tram-line clock front settling at {corner.name}", corner, klu=True)
    for name, node, level in (("vsrc_tx", "vsrc_tx", "vdd_tx"), ("vtx_clock", "vdd_tx_clock", "vdd_tx"),
                              ("vrx_clock", "vdd_clock", "vdd"), ("vneighbour_esd", "vdd_neighbour", "vdd"),
                              ("vneighbour_end", "neighbour_end", "vdd/2")):
        deck.add(f"{name} {node} 0 {{{level}}}")
    deck.add(*ic_lines(list(presets.items())))

    bits = round(stop / UI) + 2
    deck.add(*clock_source(bits, vdd_tx))
    deck.add(*code_drivers("oe", ["oe"], [1], "vsrc_tx", vdd_tx))
    for side in ("a", "b"):
        tag = f"{side}_clock"
        deck.add(*nrz_source(tag, f"{tag}_source", neighbour_bits(bits, side), LAUNCH, NEIGHBOUR_EDGE, vdd_tx))
        deck.add(f"r{tag}_tx {tag}_source {tag}_tx 200",
                 f"r{tag}_rx {tag}_rx neighbour_end 50",
                 f"xesd_{tag}_tx {tag}_tx vdd_neighbour 0 pad_esd",
                 f"xesd_{tag}_rx {tag}_rx vdd_neighbour 0 pad_esd")

    deck.add("xdriver_clock cin oe pad_clock_tx vdd_tx_clock 0 tx_driver",
             "xesd_clock_tx pad_clock_tx vdd_tx_clock 0 pad_esd",
             "xwire_clock a_clock_tx pad_clock_tx b_clock_tx a_clock_rx pad_clock_rx b_clock_rx 0 interposer",
             "xesd pad_clock_rx vdd_clock 0 pad_esd",
             "xtia pad_clock_rx tia_out vdd_clock 0 tia",
             "xbuffer tia_out clk_square clkb_square vdd_clock 0 clk_buffer",
             "xdummy dummy_out clkb_square vdd_clock 0 sg13g2_inv_2")

    # delay_coarse's first line inverter with the next one, its tap buffer and its stub buffer
    deck.add("xline0p u0 clk_square vdd_clock vdd_clock sg13_lv_pmos w=2u l=0.13u ng=2 m=1",
             "xline0n u0 clk_square 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 m=1",
             "xline1p t0 u0 vdd_clock vdd_clock sg13_lv_pmos w=2u l=0.13u ng=2 m=1",
             "xline1n t0 u0 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 m=1",
             "xtap0p tap0 u0 vdd_clock vdd_clock sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
             "xtap0n tap0 u0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
             "ctap0 tap0 0 2f",
             "xstub0p stub0 t0 vdd_clock vdd_clock sg13_lv_pmos w=2u l=0.13u ng=1 m=1",
             "xstub0n stub0 t0 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1",
             "xline2p u1 t0 vdd_clock vdd_clock sg13_lv_pmos w=2u l=0.13u ng=2 m=1",
             "xline2n u1 t0 0 0 sg13_lv_nmos w=1u l=0.13u ng=2 m=1")
    return deck


# every node of the clock front that the lane also has, by its name in the settling deck; the
# neighbours' wires and sources, the bench supplies and the clock source's own node are left out
CLOCK_FRONT_PREFIXES = {"xdriver_clock.": "xlane.xdriver_clock.", "xesd_clock_tx.": "xlane.xesd_clock_tx.",
                        "xwire_clock.v": "xlane.xwire_clock.v", "xesd.": "xlane.xclock.xesd.",
                        "xtia.": "xlane.xclock.xtia.", "xbuffer.": "xlane.xclock.xbuffer.",
                        "xdummy.": "xlane.xclock.xdummy."}
CLOCK_FRONT_NODES = {"cin": "cin", "oe": "oe", "pad_clock_tx": "xlane.pad_clock_tx",
                     "pad_clock_rx": "xlane.pad_clock_rx", "tia_out": "xlane.xclock.tia_out",
                     "clk_square": "xlane.xclock.clk_square", "clkb_square": "xlane.xclock.clkb_square",
                     "dummy_out": "xlane.xclock.dummy_out",
                     **{node: f"xlane.xclock.xcoarse.{node}" for node in ("u0", "t0", "tap0", "stub0", "u1")}}


def lane_name(node):
    """The lane's name of a node of the clock front's settling deck, or None if the lane takes
    it from elsewhere."""
    node = node.lower()
    if node in CLOCK_FRONT_NODES:
        return CLOCK_FRONT_NODES[node]
    for prefix, lane_prefix in CLOCK_FRONT_PREFIXES.items():
        if node.startswith(prefix):
            return lane_prefix + node[len(prefix):]
    return None


# nodes that hold the clock front's state from one period to the next; the coupling node a and
# its capacitor follow them within a few ns and are moved but not judged
CLOCK_FRONT_SLOW = ("xtia.pg", "xtia.xc1.1", *(f"xbuffer.{node}" for node in CORRECTOR_NODES))
CLOCK_FRONT_JUDGED = ("xtia.pg", "xtia.xc1.1", "xbuffer.vb", "xbuffer.avgp", "xbuffer.avgn",
                      "xbuffer.xcb.1", "xbuffer.xcp.1", "xbuffer.xcn.1")
CLOCK_START_LIMIT = 0.1e-3
CLOCK_START_RUNS = 10


def largest_error(error, nodes):
    """The node of nodes whose error has the largest magnitude; every node must have one."""
    missing = [node for node in nodes if node not in error]
    if missing or not nodes:
        raise SimulationError(f"no start error for {', '.join(missing) or 'any node'}")
    return max(nodes, key=lambda node: abs(error[node]))


def clock_front_run(corner, run_name, stop, presets):
    """Every node of the clock front once a clock period, from a run of clock_front_deck."""
    period = 2 * UI
    periods = stop / period
    if abs(periods - round(periods)) > 1e-6:
        raise SimulationError("a clock front run must end on a whole clock period")
    workdir = corner.workdir
    workdir.mkdir(parents=True, exist_ok=True)
    deck = clock_front_deck(corner, stop, presets)
    deck.add(".option interp")
    output = workdir / f"{run_name}.txt"
    output.unlink(missing_ok=True)
    analysis = f".tran {period * 1e12:.0f}p {stop * 1e12:.0f}p 0 {CLOCK_SETTLE_STEP * 1e12:g}p uic"
    (workdir / f"{run_name}.sp").write_text(deck.text(analysis, [], output.name,
                                                      ["run", f"wrdata {output.name} all"]))
    run_deck(workdir, run_name)
    try:
        time, nodes = read_node_table(output)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{run_name}: {error}") from None
    if abs(time[-1] - stop) > 1e-13:
        raise SimulationError(f"{run_name}: the run ended at {time[-1] * 1e9:.3f} ns")
    missing = [node for node in CLOCK_FRONT_SLOW if node not in nodes]
    if missing:
        raise SimulationError(f"{run_name}: no {', '.join(missing)} in the table")
    return time, nodes


def settled_clock(corner, name):
    """Presets of the clock front, by their names in the lane, at the phase at which the lane's
    clock starts.

    Runs of CLOCK_SETTLE_RUN, each from the last one's end, go on until vb moves less than
    CLOCK_SETTLE_LIMIT over the last CLOCK_SETTLE_SPAN. The kit's transistors and resistors keep
    inner nodes that no .ic reaches, so every run from presets starts with a charge kick on the
    nodes around them (tens of millivolts on avgp). Short runs of two clock periods then move the
    presets of the slow nodes against that kick until such a run ends within CLOCK_START_LIMIT of
    the settled state on every node of CLOCK_FRONT_JUDGED.
    """
    lines = line_nodes("xwire_clock") + ["pad_clock_tx"]
    lines += [f"{side}_clock_{end}" for side in "ab" for end in ("tx", "rx")]
    presets = dict(bias_points(clock_front_deck(corner, CLOCK_SETTLE_RUN, {}), [("pad_clock_rx", "tia_out", "xtia")],
                               [], lines))
    presets.update({f"xbuffer.{node}": corner.vdd / 2 for node in CORRECTOR_NODES})
    period = 2 * UI

    for attempt in range(1, CLOCK_SETTLE_RUNS + 1):
        time, nodes = clock_front_run(corner, f"{name}_{attempt}", CLOCK_SETTLE_RUN, presets)
        drift = drift_at_end(time, nodes["xbuffer.vb"], CLOCK_SETTLE_SPAN, period)
        presets.update({node: float(values[-1]) for node, values in nodes.items() if lane_name(node)})
        print(f"# {name}_{attempt}: {CLOCK_SETTLE_RUN * 1e9:.0f} ns, vb {presets['xbuffer.vb'] * 1e3:.2f} mV, "
              f"moved {drift * 1e3:+.3f} mV over the last {CLOCK_SETTLE_SPAN * 1e9:.0f} ns", flush=True)
        if abs(drift) < CLOCK_SETTLE_LIMIT:
            break
    else:
        raise SimulationError(f"{name}: vb still moved {drift * 1e3:.2f} mV over {CLOCK_SETTLE_SPAN * 1e9:.0f} ns "
                              f"after {CLOCK_SETTLE_RUNS} runs")

    target = {node: presets[node] for node in CLOCK_FRONT_SLOW}
    for attempt in range(1, CLOCK_START_RUNS + 1):
        _, nodes = clock_front_run(corner, f"{name}_start_{attempt}", 2 * period, presets)
        error = {node: float(nodes[node][-1]) - target[node] for node in CLOCK_FRONT_SLOW}
        worst = largest_error(error, CLOCK_FRONT_JUDGED)
        print(f"# {name}_start_{attempt}: two periods from the presets end {error[worst] * 1e3:+.3f} mV "
              f"from the settled state on {worst} (avgp {error['xbuffer.avgp'] * 1e3:+.3f}, "
              f"avgn {error['xbuffer.avgn'] * 1e3:+.3f}, vb {error['xbuffer.vb'] * 1e3:+.3f}, "
              f"a {error['xbuffer.a'] * 1e3:+.3f} mV)", flush=True)
        if abs(error[worst]) < CLOCK_START_LIMIT:
            break
        for node in CLOCK_FRONT_SLOW:
            presets[node] -= error[node]
    else:
        raise SimulationError(f"{name}: the start from the presets still leaves {error[worst] * 1e3:.2f} mV "
                              f"on {worst} after {CLOCK_START_RUNS} runs")

    handed = {lane_name(node): value for node, value in presets.items() if lane_name(node)}
    missing = [node for node in CLOCK_FRONT_IN_LANE.values() if node not in handed]
    if missing:
        raise SimulationError(f"{name}: no settled value for {', '.join(missing)}")
    return handed


def lane_deck(corner, codes, data_levels, data_times, count, corrector=None, cells=None):
    """The whole lane. corrector holds the clock front's presets from settled_clock; they are
    required unless cells replaces the transistor netlist."""
    vdd, vdd_tx = corner.vdd, corner.vdd_tx
    deck = Deck(f"tram-line lane at {corner.name}", corner, cells, klu=True)
    # the lane's bistable and integrating nodes defeat an operating point, so every run starts
    # from rest (uic) on steady supplies, with the clock front preset from its own settling run
    for name, node, level in (("vsrc_tx", "vsrc_tx", "vdd_tx"), ("vsrc_rx", "vsrc_rx", "vdd"),
                              ("vtx_data", "vdd_tx_data", "vdd_tx"), ("vtx_clock", "vdd_tx_clock", "vdd_tx"),
                              ("vrx_bit", "vdd_bit", "vdd"), ("vrx_clock", "vdd_clock", "vdd"),
                              ("vneighbour_esd", "vdd_neighbour", "vdd"), ("vneighbour_end", "neighbour_end", "vdd/2")):
        deck.add(f"{name} {node} 0 {{{level}}}")
    # the pull-up gates of the tias and the replica settle through their dividers over about
    # 200 ns, so they start at the operating point of the cell alone, with the lines at its level
    if cells is None and corrector is None:
        raise SimulationError("the lane needs the clock front's settled presets")

    # data and forwarded clock, through kit inverters from edges of 30 ps
    inverted = [vdd_tx - level for level in data_levels]
    deck.add(*pwl_source("data_source", "din_n", pwl_points(inverted, data_times, EDGE)))
    deck.add(kit_inverter("data_source", "din", "din_n", "vsrc_tx", 2))
    deck.add(*clock_source(count + CLOCK_LEAD, vdd_tx))

    # neighbours: prbs7 at other phases behind the driver's 200 ohm, ending in the receiver's 50 ohm
    for wire in ("data", "clock"):
        for side in ("a", "b"):
            tag = f"{side}_{wire}"
            deck.add(*nrz_source(f"{tag}", f"{tag}_source", neighbour_bits(count, side), LAUNCH,
                                 NEIGHBOUR_EDGE, vdd_tx))
            deck.add(f"r{tag}_tx {tag}_source {tag}_tx 200",
                     f"r{tag}_rx {tag}_rx neighbour_end 50",
                     f"xesd_{tag}_tx {tag}_tx vdd_neighbour 0 pad_esd",
                     f"xesd_{tag}_rx {tag}_rx vdd_neighbour 0 pad_esd")

    # controls through kit inverters
    deck.add(*code_drivers("oe", ["oe"], [1], "vsrc_tx", vdd_tx))
    deck.add(*code_drivers("code", SEL, code_bits(codes.coarse, 5), "vsrc_rx", vdd))
    deck.add(*code_drivers("code", FINE, code_bits(codes.fine, 4), "vsrc_rx", vdd))
    deck.add(*code_drivers("code", TRIM_EVEN, trim_bits(codes.trim_even), "vsrc_rx", vdd))
    deck.add(*code_drivers("code", TRIM_ODD, trim_bits(codes.trim_odd), "vsrc_rx", vdd))
    deck.add(*pwl_source("reset", "rst_n_n", [(0, vdd), (RESET_RELEASE, vdd),
                                              (RESET_RELEASE + EDGE, 0.0)]))
    deck.add(kit_inverter("reset", "rst_n", "rst_n_n", "vsrc_rx", 1))

    deck.add("xlane din cin oe rst_n " + " ".join(SEL + FINE + TRIM_EVEN + TRIM_ODD + Q_EVEN + Q_ODD),
             "+ clk_250 clk_125 tia_out ref",
             "+ a_data_tx b_data_tx a_data_rx b_data_rx a_clock_tx b_clock_tx a_clock_rx b_clock_rx",
             "+ vdd_tx_data vdd_tx_clock vdd_bit vdd_clock 0 lane")

    # the pull-up gates of the tias and the replica settle through their dividers over about
    # 200 ns, so they start at the operating point of the cell alone, with the lines at its level
    if cells is None:
        lines = [node for wire in ("data", "clock") for node in line_nodes(f"xlane.xwire_{wire}")]
        lines += [f"xlane.pad_{wire}_tx" for wire in ("data", "clock")]
        lines += [f"{side}_{wire}_{end}" for side in "ab" for wire in ("data", "clock") for end in ("tx", "rx")]
        presets = dict(bias_points(deck, [("xlane.pad_data_rx", "tia_out", "xlane.xbit.xfrontend.xtia"),
                                          ("xlane.pad_clock_rx", "xlane.xclock.tia_out", "xlane.xclock.xtia")],
                                   [("ref", "xlane.xbit.xfrontend.xreplica")], lines))
        presets.update(corrector)
        deck.add(*ic_lines(list(presets.items())))
    return deck


PROBES = ["v(tia_out)", "v(ref)", "v(xlane.clk_bit)", "v(xlane.xbit.clkb)",
          "v(xlane.xbit.d_even)", "v(xlane.xbit.d_odd)"]


MAX_STEP = 10e-12


def analysis(count, tail, max_step=MAX_STEP):
    stop = LAUNCH + count * UI + tail
    return f".tran 1p {stop * 1e12:.0f}p 0 {max_step * 1e12:g}p uic"


def simulate(corner, codes, name, data_levels, data_times, count, saves, cells=None, tail=1e-9,
             max_step=MAX_STEP, drift_figure="vb_drift_mv", corrector=None):
    """The lane from the settled clock front; prints vb's change over the run as drift_figure.

    corrector holds the presets of settled_clock at this corner, which no code of the lane
    reaches; without them the clock front is settled here.
    """
    if cells is not None:
        print("# cells given: the clock front is not settled and vb's drift is not measured")
        deck = lane_deck(corner, codes, data_levels, data_times, count, cells=cells)
        return read_wrdata(run(deck, name, analysis(count, tail, max_step), saves))
    if corrector is None:
        with cpu.part(f"{name} clock settling"):
            corrector = settled_clock(corner, f"{name}_clock_settle")
    with cpu.part(f"{name} transient"):
        deck = lane_deck(corner, codes, data_levels, data_times, count, corrector)
        waves = read_wrdata(run(deck, name, analysis(count, tail, max_step), list(dict.fromkeys(saves + [VB]))))
    drift = change(waves["time"], waves[VB], waves["time"][0], waves["time"][-1])
    print(f"{drift_figure} = {drift * 1e3:.3f}", flush=True)
    return waves


def signal(waves):
    return waves["v(ref)"] - waves["v(tia_out)"]


def sliding_pattern(count, vdd_tx, start=-240e-12, step=10e-12):
    """Alternating data whose transitions slide by one step a bit across the UI."""
    levels = [vdd_tx * (k % 2) for k in range(count)]
    times = [LAUNCH + k * UI + start + step * k for k in range(count)]
    times[0] = 0.0
    return levels, times


def clock_edges(waves, vdd, settle_time):
    time = waves["time"]
    edges = {}
    for side, clock in (("even", "v(xlane.clk_bit)"), ("odd", "v(xlane.xbit.clkb)")):
        found = crossings(time, waves[clock], vdd / 2, +1)
        edges[side] = found[(found > settle_time) & (found < time[-1] - 600e-12)]
        if edges[side].size == 0:
            raise SimulationError(f"no {side} clock edge at the slicer after {settle_time * 1e9:.1f} ns")
    return edges


def sampling_instants(waves, vdd, settle_time):
    """Each slicer's clock edges and the offset after them at which its decisions agree with the tia output."""
    time = waves["time"]
    edges = clock_edges(waves, vdd, settle_time)
    result = {}
    for side, output in (("even", "v(xlane.xbit.d_even)"), ("odd", "v(xlane.xbit.d_odd)")):
        decisions = (sample(time, waves[output], edges[side] + 450e-12) > vdd / 2).astype(int)
        # decisions that never change only bound the instant by the first and last transitions of
        # the run, so the band's centre would not be the slicer's
        if np.all(decisions == decisions[0]):
            raise SimulationError(f"the transitions never crossed the {side} slicer's decision instant "
                                  f"({decisions.size} decisions, all {decisions[0]})")
        offset, width, misses = decision_offset(time, signal(waves), edges[side], decisions)
        result[side] = {"edges": edges[side], "offset": offset, "band": width, "misses": misses}
    return result
