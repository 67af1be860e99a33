import re

import numpy as np
import pytest

from tramline import lane_deck
from tramline.spice import Corner, SimulationError
from tramline.stimulus import UI


def source_points(lines):
    text = " ".join(line.lstrip("+") for line in lines[1:-1])
    values = [float(value.rstrip("p")) for value in re.findall(r"\S+", text)]
    return np.array(values[0::2]) * 1e-12, np.array(values[1::2])


def test_clock_runs_at_its_period_from_time_zero():
    lines = lane_deck.clock_source(12, 1.2)
    time, level = source_points(lines[:-1])
    # cin_n is the complement of the pad clock, so it is low while the pad is high in even UIs
    assert level[0] == 0.0
    middles = np.array([(k + 0.5) * UI for k in range(11)])
    expected = np.array([0.0 if k % 2 == 0 else 1.2 for k in range(11)])
    assert np.interp(middles, time, level) == pytest.approx(expected)
    assert time[1] == pytest.approx(UI - lane_deck.EDGE / 2)
    assert lane_deck.LAUNCH == pytest.approx(lane_deck.CLOCK_LEAD * UI)
    assert lane_deck.CLOCK_LEAD % 2 == 0


def test_settling_nodes_take_their_lane_names():
    assert lane_deck.lane_name("xbuffer.xcb.1") == "xlane.xclock.xbuffer.xcb.1"
    assert lane_deck.lane_name("XBUFFER.VB") == "xlane.xclock.xbuffer.vb"
    assert lane_deck.lane_name("clk_square") == "xlane.xclock.clk_square"
    assert lane_deck.lane_name("u0") == "xlane.xclock.xcoarse.u0"
    assert lane_deck.lane_name("xwire_clock.vm3") == "xlane.xwire_clock.vm3"
    assert lane_deck.lane_name("xtia.pg") == "xlane.xclock.xtia.pg"
    # the neighbours' wires, the clock source and the supplies keep the lane's own presets
    for node in ("xwire_clock.am3", "xwire_clock.b_2", "cin_n", "a_clock_source", "vdd_clock", "xesd_a_clock_tx.1"):
        assert lane_deck.lane_name(node) is None


def test_lane_without_settled_clock_fails(tmp_path):
    corner = Corner("typ", 1.2, 1.2, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(SimulationError):
        lane_deck.lane_deck(corner, lane_deck.Codes(0, 0), [0.0, 1.2], [0.0, lane_deck.LAUNCH], 2)


def test_every_handed_node_has_a_lane_name():
    handed = lane_deck.CLOCK_FRONT_IN_LANE
    assert "xbuffer.vb" in handed and "xbuffer.xcb.1" in handed
    assert all(name.startswith("xlane.") for name in handed.values())
    assert len(set(handed.values())) == len(handed)


def test_largest_start_error_in_both_orders():
    nodes = ("xbuffer.vb", "xbuffer.avgp")
    assert lane_deck.largest_error({"xbuffer.vb": 0.2e-3, "xbuffer.avgp": -0.5e-3}, nodes) == "xbuffer.avgp"
    assert lane_deck.largest_error({"xbuffer.vb": -0.5e-3, "xbuffer.avgp": 0.2e-3}, nodes) == "xbuffer.vb"
    # a node outside the judged set never wins
    assert lane_deck.largest_error({"xbuffer.vb": 0.1e-3, "xbuffer.avgp": 0.0, "xbuffer.a": 5e-3}, nodes) == "xbuffer.vb"
    with pytest.raises(SimulationError):
        lane_deck.largest_error({"xbuffer.vb": 0.1e-3}, nodes)


def fake_lane(monkeypatch, tmp_path, settle):
    corner = Corner("typ", 1.2, 1.2, 25, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    seen = {"settled": 0}

    def settled_clock(corner, name):
        seen["settled"] += 1
        return settle

    def deck(corner, codes, levels, times, count, corrector):
        seen["corrector"] = corrector

    time = np.linspace(0, 10e-9, 1001)
    monkeypatch.setattr(lane_deck, "settled_clock", settled_clock)
    monkeypatch.setattr(lane_deck, "lane_deck", deck)
    monkeypatch.setattr(lane_deck, "run", lambda deck, name, analysis, saves: tmp_path / "lane.txt")
    monkeypatch.setattr(lane_deck, "read_wrdata", lambda path: {"time": time, lane_deck.VB: 0.6 + 1e-3 * time / 10e-9})
    return corner, seen


def test_given_clock_front_is_not_settled_again(monkeypatch, tmp_path, capsys):
    corner, seen = fake_lane(monkeypatch, tmp_path, {"xlane.xclock.xbuffer.vb": 0.5})
    given = {"xlane.xclock.xbuffer.vb": 0.6}
    lane_deck.simulate(corner, lane_deck.Codes(0, 0), "lane", [0.0], [0.0], 1, [], corrector=given)
    assert seen["settled"] == 0 and seen["corrector"] is given
    # vb rises 1 mV over 10 ns, 0.9 mV between the first and the last period's mean
    assert "vb_drift_mv = 0.900" in capsys.readouterr().out


def test_clock_front_is_settled_when_none_is_given(monkeypatch, tmp_path):
    settled = {"xlane.xclock.xbuffer.vb": 0.5}
    corner, seen = fake_lane(monkeypatch, tmp_path, settled)
    lane_deck.simulate(corner, lane_deck.Codes(0, 0), "lane", [0.0], [0.0], 1, [])
    assert seen["settled"] == 1 and seen["corrector"] is settled
