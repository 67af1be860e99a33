import os
import re
import sys
from pathlib import Path

import numpy as np

from tramline.timing import crossings, sample
from tramline.wrdata import read_wrdata

CASES = ("near0", "near15", "far0", "far15")
BAND = 0.1
READ_LEAD = 50e-12
DECISION_LEAD = 20e-12
START = 10e-9

# bits captured by the deserialiser's own clock edges, counted from the anchor edge, that the
# word read on a clk_250 rising edge holds (q[0] first)
EVEN_FIRST = -8
ODD_FIRST = -8


def _rail(value, vdd):
    return vdd if value > vdd / 2 else 0.0


def settle_margins(time, node, edges, vdd, band=BAND):
    """For each edge, the time by which node has been within band * vdd of the rail it holds.

    Negative when the node is outside the band at the edge: minus the time it still needs.
    """
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    margins = []
    for edge in np.asarray(edges, dtype=float):
        if not time[0] < edge <= time[-1]:
            raise ValueError(f"edge at {edge:.4g} s lies outside the waveform")
        level = np.interp(edge, time, node)
        rail = _rail(level, vdd)
        inside = np.abs(node - rail) <= band * vdd
        if abs(level - rail) <= band * vdd:
            before = np.nonzero((time <= edge) & ~inside)[0]
            entered = _level_time(time, node, before[-1], rail, band, vdd) if before.size else time[0]
            margins.append(edge - min(entered, edge))
        else:
            after = np.nonzero((time > edge) & inside)[0]
            reach = time[after[0]] if after.size else time[-1]
            margins.append(-(reach - edge))
    return np.array(margins)


def _level_time(time, node, index, rail, band, vdd):
    """Interpolated time after sample index (outside the band) at which node enters it."""
    level = rail - band * vdd if rail > 0 else band * vdd
    if index + 1 >= time.size:
        return time[-1]
    v0, v1 = node[index], node[index + 1]
    if v1 == v0:
        return time[index + 1]
    fraction = np.clip((level - v0) / (v1 - v0), 0.0, 1.0)
    return time[index] + fraction * (time[index + 1] - time[index])


def hold_margins(time, node, edges, closed, vdd, band=BAND):
    """For each edge, the time from the gate being closed until node leaves its rail's band.

    edges are the clock pin's edges, closed the instants at which the gate is closed.  The
    rail is the one the node holds at the pin edge; a node outside it there gives the
    (negative) interval from closing back to the pin edge.
    """
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    edges = np.asarray(edges, dtype=float)
    closed = np.asarray(closed, dtype=float)
    if edges.size != closed.size:
        raise ValueError("one closing instant is needed for each edge")
    margins = []
    for edge, shut in zip(edges, closed):
        if shut < edge:
            raise ValueError("a gate closes before its clock edge")
        if not (time[0] <= edge and shut < time[-1]):
            raise ValueError(f"edge at {edge:.4g} s lies outside the waveform")
        rail = _rail(np.interp(edge, time, node), vdd)
        if abs(np.interp(edge, time, node) - rail) > band * vdd:
            margins.append(edge - shut)
            continue
        outside = np.nonzero((time > edge) & (np.abs(node - rail) > band * vdd))[0]
        leave = time[outside[0]] if outside.size else time[-1]
        margins.append(leave - shut)
    return np.array(margins)


def following(edges, later):
    """The first instant of later after each edge."""
    later = np.asarray(later, dtype=float)
    index = np.searchsorted(later, edges, side="right")
    if np.any(index >= later.size):
        raise ValueError("an edge has no following instant")
    return later[index]


def nearest(edges, instants):
    """Index of the edge nearest each instant; every instant must lie between two edges."""
    edges = np.asarray(edges, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if edges.size < 2 or np.any(instants < edges[0]) or np.any(instants > edges[-1]):
        raise ValueError("an instant lies outside the clock edges")
    index = np.clip(np.searchsorted(edges, instants), 1, edges.size - 1)
    left = edges[index - 1]
    right = edges[index]
    return np.where(np.abs(instants - left) <= np.abs(right - instants), index - 1, index)


def read_words(time, columns, instants, vdd):
    """Words read at the instants from q[0] to q[3] (q[0] the least significant bit)."""
    bits = [sample(time, column, instants) > vdd / 2 for column in columns]
    return sum(bit.astype(int) << k for k, bit in enumerate(bits))


def expected_words(decisions, anchors, first):
    decisions = np.asarray(decisions, dtype=int)
    words = []
    for anchor in anchors:
        start = anchor + first
        if start < 0 or start + 4 > decisions.size:
            raise ValueError("word lies outside the decisions")
        words.append(sum(int(decisions[start + k]) << k for k in range(4)))
    return np.array(words)


def best_first(decisions, anchors, words, search=range(-10, 0)):
    """Offset of q[0] from the anchor edge that matches the most words, with its error count."""
    results = []
    for first in search:
        try:
            errors = int(np.count_nonzero(expected_words(decisions, anchors, first) != words))
        except ValueError:
            continue
        results.append((errors, -first, first))
    if not results:
        raise ValueError("no offset fits inside the decisions")
    errors, _, first = min(results)
    return first, errors


def analyse_case(waves, name, end, vdd, start=START):
    time = waves["time"]
    clk = crossings(time, waves[f"v({name}_clk)"], vdd / 2, +1)
    clkb = crossings(time, waves[f"v({name}_clkb)"], vdd / 2, +1)
    word_clock = crossings(time, waves[f"v(clk_250_{end})"], vdd / 2, 0)
    word_rise = crossings(time, waves[f"v(clk_250_{end})"], vdd / 2, +1)
    result = {}

    # retime flop on clk_mid (clkb's phase): master settled before its pin edge, input held
    # after its own ck closes the gate
    retime_pin = crossings(time, waves[f"v(x{name}.clk_mid)"], vdd / 2, +1)
    ck = crossings(time, waves[f"v(x{name}.xretime.ck)"], vdd / 2, +1)
    edges = retime_pin[(retime_pin > start) & (retime_pin < time[-1] - 1e-9)]
    result["setup"] = settle_margins(time, waves[f"v(x{name}.xretime.master)"], edges, vdd).min()
    result["hold"] = hold_margins(time, waves[f"v(x{name}.xretime.d_b)"], edges, following(edges, ck),
                                  vdd).min()
    toggles = word_clock[(word_clock > start) & (word_clock < clk[-1])]
    anchors = nearest(clk, toggles)
    result["skew"] = float(np.mean(toggles - clk[anchors]))

    # output masters, each closed by its own cell's clock pin, and each cell's first strobe
    # flop, which takes word from word_retime
    masters, strobe_setup, strobe_hold = [], [], []
    for side, pins in (("even", clk), ("odd", clkb)):
        closing = pins[(pins > start) & (pins < time[-1] - 1e-9)]
        for k in range(4):
            node = waves[f"v(x{name}.xdeser_{side}.out{k}_master)"]
            masters.append(settle_margins(time, node, closing, vdd).min())
        cell = f"v(x{name}.xdeser_{side}"
        cell_ck = crossings(time, waves[f"{cell}.ck)"], vdd / 2, +1)
        strobe_setup.append(settle_margins(time, waves[f"{cell}.sample_master)"], closing, vdd).min())
        strobe_hold.append(hold_margins(time, waves[f"{cell}.load_en_b)"], closing, following(closing, cell_ck),
                                        vdd).min())
    result["master"] = min(masters)
    result["strobe_setup"] = min(strobe_setup)
    result["strobe_hold"] = min(strobe_hold)

    # words as the logic reads them, against the decisions each deserialiser captured
    instants = word_rise[(word_rise > start) & (word_rise < clk[-1])] - READ_LEAD
    if instants.size == 0:
        raise ValueError(f"{name}: no clk_250 rising edge to read words on")
    anchor_even = nearest(clk, instants + READ_LEAD)
    anchor_odd = np.searchsorted(clkb, clk[anchor_even])
    result["words"] = 0
    result["errors"] = 0
    for side, pins, anchors, first, prefix in (("even", clk, anchor_even, EVEN_FIRST, "qe"),
                                               ("odd", clkb, anchor_odd, ODD_FIRST, "qo")):
        decisions = sample(time, waves[f"v({name}_d_{side})"], pins[pins > time[0] + DECISION_LEAD]
                           - DECISION_LEAD) > vdd / 2
        offset = np.count_nonzero(pins <= time[0] + DECISION_LEAD)
        anchors = anchors - offset
        words = read_words(time, [waves[f"v({name}_{prefix}{k})"] for k in range(4)], instants, vdd)
        expected = expected_words(decisions, anchors, first)
        result["errors"] += int(np.count_nonzero(expected != words))
        result["words"] += int(words.size)
        result[f"first_{side}"] = best_first(decisions, anchors, words)[0]

    # word changes against the clk_250 rising edges at the bit
    changes = []
    for prefix in ("qe", "qo"):
        for k in range(4):
            changes.append(crossings(time, waves[f"v({name}_{prefix}{k})"], vdd / 2, 0))
    changes = np.sort(np.concatenate(changes))
    changes = changes[changes > start]
    if changes.size == 0:
        raise ValueError(f"{name}: the words never change")
    before = np.searchsorted(word_rise, changes) - 1
    valid = (before >= 0) & (before + 1 < word_rise.size)
    result["q_hold"] = float(np.min(changes[valid] - word_rise[before[valid]]))
    result["q_setup"] = float(np.min(word_rise[before[valid] + 1] - changes[valid]))
    return result


def analysis_cpu(log_text):
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log_text)
    if not found:
        raise ValueError("the log gives no analysis time")
    return float(found[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = read_wrdata(folder / "deser.txt")
    vdd = float(np.median(waves["v(vdd)"]))
    results = {}
    for name in CASES:
        end = "near" if name.startswith("near") else "far"
        results[name] = analyse_case(waves, name, end, vdd)
    for name, result in results.items():
        print(f"skew_{name}_ps = {result['skew'] * 1e12:.1f}")
        print(f"# {name}: retime setup {result['setup'] * 1e12:.0f} ps, hold {result['hold'] * 1e12:.0f} ps, "
              f"masters {result['master'] * 1e12:.0f} ps, {result['errors']} wrong of {result['words']} words, "
              f"q[0] at capture edges {result['first_even']} (even) and {result['first_odd']} (odd) from the anchor")
    print(f"errors = {sum(r['errors'] for r in results.values())}")
    print(f"words = {sum(r['words'] for r in results.values())}")
    print(f"setup_ps = {min(r['setup'] for r in results.values()) * 1e12:.1f}")
    print(f"hold_ps = {min(r['hold'] for r in results.values()) * 1e12:.1f}")
    print(f"master_ps = {min(r['master'] for r in results.values()) * 1e12:.1f}")
    print(f"strobe_setup_ps = {min(r['strobe_setup'] for r in results.values()) * 1e12:.1f}")
    print(f"strobe_hold_ps = {min(r['strobe_hold'] for r in results.values()) * 1e12:.1f}")
    print(f"q_setup_ns = {min(r['q_setup'] for r in results.values()) * 1e9:.3f}")
    print(f"q_hold_ns = {min(r['q_hold'] for r in results.values()) * 1e9:.3f}")
    groupings = {(r["first_even"], r["first_odd"]) for r in results.values()}
    print(f"groupings = {len(groupings)}")
    print(f"cpu_s = {analysis_cpu((folder / 'run.log').read_text(errors='replace')):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, KeyError, OSError) as error:
        print(f"deser analysis failed: {error}", file=sys.stderr)
        sys.exit(1)
