from pathlib import Path

import numpy as np
import pytest

from model import benches
from tramline.spice import Corner, SimulationError


def corner():
    return Corner(name="slow", vdd=1.14, vdd_tx=1.26, temp=125.0, header=Path("header.spice"),
                  netlist=Path("cells.spice"), workdir=Path("unused"))


def test_bisection_that_turns_is_not_one_way():
    history = [[0.0, 0.05, 0.025, 0.0375, 0.03125], [0.0, -0.05, -0.025, -0.0375, -0.04375]]
    assert benches.one_way(history).tolist() == [False, False]


def test_one_way_up_and_down():
    up = [0.0, 0.03, 0.055, 0.0675, 0.07375]
    down = [-value for value in up]
    assert benches.one_way([up, down]).tolist() == [True, True]
    assert benches.one_way([down, up]).tolist() == [True, True]


def test_partial_first_step_still_counts_as_one_way():
    history = [[0.1323, 0.1629, 0.1879, 0.2003, 0.2066]]
    assert benches.one_way(history).tolist() == [True]


def test_garbled_history_fails():
    with pytest.raises(SimulationError):
        benches.one_way([[0.0, 0.05]])
    with pytest.raises(SimulationError):
        benches.one_way([[0.0, np.nan, 0.02]])
    with pytest.raises(SimulationError):
        benches.one_way([[0.0, 0.05, 0.05]])
    with pytest.raises(SimulationError):
        benches.one_way([0.0, 0.05, 0.025])


def test_deck_starts_from_bias_and_clears_q():
    bias = {"ref0": 0.5679, "xtia0.pg": 0.4657}
    deck = benches.trim_deck(corner(), [-63], [0.1323], 0.1, 3, bias)
    text = "\n".join(deck.body)
    assert ".nodeset v(ref0)=0.567900 v(xtia0.pg)=0.465700 v(q0)=0 v(qb0)=1.14 v(q_odd0)=0 v(qb_odd0)=1.14" in text
    assert ".ic v(level0)=0.132300" in text
    assert "sclear_q0 q0 0 clear 0 clear_switch" in text
    assert "sclear_qb0 qb0 sup clear 0 clear_switch" in text
    assert "uic" not in text
