from dataclasses import dataclass

import numpy as np

from tramline import prbs
from tramline.spice import Deck, SimulationError, operating_point, run
from tramline.stimulus import (UI, nrz_source, pwl_source, pwl_points, clock_bits, kit_inverter,
                               code_bits, trim_bits, code_drivers)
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


def bias_presets(corner, tias, replicas, lines=()):
    """.ic lines that start each tia (input node, output node, instance) and replica (output node,
    instance) at the operating point of the cell alone, and the nodes of lines at the tia's input
    level."""
    deck = Deck(f"tram-line front-end bias at {corner.name}", corner)
    deck.add("vsupply supply 0 {vdd}", "xtia in out supply 0 tia", "xreplica ref supply 0 tia_replica")
    nodes = ["in", "out", "ref", "xtia.pg", "xreplica.pg"]
    point = operating_point(deck, "frontend_bias", nodes)
    # a cap_cmim holds its charge on an inner node behind 55 mohm, which a preset of its plate
    # alone leaves at 0 V
    presets = [(node, point["in"]) for node in lines]
    for node, output, instance in tias:
        presets += [(node, point["in"]), (output, point["out"])]
        presets += [(f"{instance}.pg", point["xtia.pg"]), (f"{instance}.xc1.1", point["xtia.pg"])]
    for node, instance in replicas:
        frontend = instance.rpartition(".")[0]
        presets += [(node, point["ref"]), (f"{instance}.xc2.1", point["ref"]),
                    (f"{frontend}.xdecouple.1", point["ref"])]
        presets += [(f"{instance}.pg", point["xreplica.pg"]), (f"{instance}.xc1.1", point["xreplica.pg"])]
    return ic_lines(presets)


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


def lane_deck(corner, codes, data_levels, data_times, clock_running, count, cells=None):
    vdd, vdd_tx = corner.vdd, corner.vdd_tx
    deck = Deck(f"tram-line lane at {corner.name}", corner, cells, klu=True)
    # the lane's bistable and integrating nodes defeat an operating point, so every run starts
    # from rest (uic) on steady supplies, with the clock corrector's nodes preset near their level
    for name, node, level in (("vsrc_tx", "vsrc_tx", "vdd_tx"), ("vsrc_rx", "vsrc_rx", "vdd"),
                              ("vtx_data", "vdd_tx_data", "vdd_tx"), ("vtx_clock", "vdd_tx_clock", "vdd_tx"),
                              ("vrx_bit", "vdd_bit", "vdd"), ("vrx_clock", "vdd_clock", "vdd"),
                              ("vneighbour_esd", "vdd_neighbour", "vdd"), ("vneighbour_end", "neighbour_end", "vdd/2")):
        deck.add(f"{name} {node} 0 {{{level}}}")
    # the pull-up gates of the tias and the replica settle through their dividers over about
    # 200 ns, so they start at the operating point of the cell alone, with the lines at its level
    if cells is None:
        lines = [node for wire in ("data", "clock") for node in line_nodes(f"xlane.xwire_{wire}")]
        lines += [f"xlane.pad_{wire}_tx" for wire in ("data", "clock")]
        lines += [f"{side}_{wire}_{end}" for side in "ab" for wire in ("data", "clock") for end in ("tx", "rx")]
        deck.add(*bias_presets(corner, [("xlane.pad_data_rx", "tia_out", "xlane.xbit.xfrontend.xtia"),
                                        ("xlane.pad_clock_rx", "xlane.xclock.tia_out", "xlane.xclock.xtia")],
                               [("ref", "xlane.xbit.xfrontend.xreplica")], lines))
        deck.add(".ic " + " ".join(f"v(xlane.xclock.xbuffer.{node})={{vdd/2}}" for node in CORRECTOR_NODES))

    # data and forwarded clock, through kit inverters from edges of 30 ps
    inverted = [vdd_tx - level for level in data_levels]
    deck.add(*pwl_source("data_source", "din_n", pwl_points(inverted, data_times, EDGE)))
    deck.add(kit_inverter("data_source", "din", "din_n", "vsrc_tx", 2))
    if clock_running:
        deck.add(*nrz_source("clock_source", "cin_n", clock_bits(count), LAUNCH, EDGE, vdd_tx, invert=True))
    else:
        deck.add("vclock_source cin_n 0 {vdd_tx}")
    deck.add(kit_inverter("clock_source", "cin", "cin_n", "vsrc_tx", 2))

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
    return deck


PROBES = ["v(tia_out)", "v(ref)", "v(xlane.clk_bit)", "v(xlane.xbit.clkb)",
          "v(xlane.xbit.d_even)", "v(xlane.xbit.d_odd)"]


MAX_STEP = 10e-12


def analysis(count, tail, max_step=MAX_STEP):
    stop = LAUNCH + count * UI + tail
    return f".tran 1p {stop * 1e12:.0f}p 0 {max_step * 1e12:g}p uic"


def simulate(corner, codes, name, data_levels, data_times, clock_running, count, saves, cells=None, tail=1e-9,
             max_step=MAX_STEP):
    deck = lane_deck(corner, codes, data_levels, data_times, clock_running, count, cells)
    return read_wrdata(run(deck, name, analysis(count, tail, max_step), saves))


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
        offset, width, misses = decision_offset(time, signal(waves), edges[side], decisions)
        result[side] = {"edges": edges[side], "offset": offset, "band": width, "misses": misses}
    return result
