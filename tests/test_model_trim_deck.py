from pathlib import Path

import numpy as np
import pytest

from model import benches
from tramline.spice import Corner, SimulationError


PORTS = ("in tia_out ref clk clkb " + " ".join(f"trim_even[{bit}]" for bit in range(6, -1, -1)) + " "
         + " ".join(f"trim_odd[{bit}]" for bit in range(6, -1, -1)) + " q_even qb_even q_odd qb_odd vdd vss")
# a flat extracted front end with the real ports, a cap_cmim on the tia's gate and a floating body
EXTRACTED = f"""* rx_frontend, extracted
.subckt rx_frontend {PORTS}
X0 vdd xtia_pg tia_out vdd sg13_lv_pmos w=2u l=0.18u
X1 tia_out in vss vss sg13_lv_nmos w=2u l=0.18u
X2 xtia_pg in vss rppd l=72u w=0.5u
X3 xtia_pg in cap_cmim l=30u w=120u
X4 xeven_latch_p clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u
Cw0 net_2_43 vss 1.9e-15
Rfloat0 net_2_43 0 1e15
.ends
"""
BIAS = {"in0": 0.5869, "tia0": 0.5862, "ref0": 0.5679, "xfrontend0.xtia_pg": 0.4657,
        "xfrontend0.x3.1": 0.4657, "xfrontend0.xeven_latch_p": 1.14, "xfrontend0.net_2_43": 0.0}


def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    return Corner(name="slow", vdd=1.14, vdd_tx=1.26, temp=125.0, header=Path("header.spice"),
                  netlist=netlist, workdir=tmp_path)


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


def test_deck_starts_from_rest_with_every_node_preset(tmp_path):
    deck = benches.trim_deck(corner(tmp_path), [-63], [0.1323], 0.1, 3, BIAS)
    presets = " ".join(line for line in deck.body if line.startswith(".ic"))
    for node, value in BIAS.items():
        assert f"v({node})={value:.6f}" in presets
    for node, value in (("q0", 0.0), ("qb0", 1.14), ("q_odd0", 0.0), ("qb_odd0", 1.14), ("level0", 0.1323)):
        assert f"v({node})={value:.6f}" in presets
    assert "xfrontend0.0" not in presets
    assert not any(line.startswith(".nodeset") for line in deck.body)
    text = "\n".join(deck.body)
    assert "sclear_q0 q0 0 clear 0 clear_switch" in text
    assert "sclear_qb0 qb0 sup clear 0 clear_switch" in text


def test_a_node_without_bias_fails(tmp_path):
    for node in ("xfrontend0.x3.1", "xfrontend0.xeven_latch_p", "in0"):
        bias = {name: value for name, value in BIAS.items() if name != node}
        with pytest.raises(SimulationError, match="no bias"):
            benches.trim_deck(corner(tmp_path), [-63], [0.1323], 0.1, 3, bias)


def test_bias_of_the_second_front_end_is_not_taken_for_the_first(tmp_path):
    second = {"in1": 0.5, "tia1": 0.5, "ref1": 0.5, "xfrontend1.xtia_pg": 0.4, "xfrontend1.x3.1": 0.4,
              "xfrontend1.xeven_latch_p": 1.14, "xfrontend1.net_2_43": 0.0}
    with pytest.raises(SimulationError, match="front end 0"):
        benches.trim_deck(corner(tmp_path), [-63, 63], [0.13, -0.13], 0.1, 3, second)
    deck = benches.trim_deck(corner(tmp_path), [-63, 63], [0.13, -0.13], 0.1, 3, {**BIAS, **second})
    presets = " ".join(line for line in deck.body if line.startswith(".ic"))
    assert "v(xfrontend1.x3.1)=0.400000" in presets and "v(xfrontend0.x3.1)=0.465700" in presets


OPERATING_POINT = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
in0 = 5.869000000e-01
n.xfrontend0.x1.nsg13_lv_pmos#gp = 4.657000000e-01
xfrontend0.x3.1 = 4.657000000e-01
xfrontend0.xtia_pg = 4.657000000e-01
vsup#branch = -1.23e-03
tia0 = -2.500000000e-02
"""


def test_node_voltages_of_print_all():
    voltages = benches.node_voltages(OPERATING_POINT)
    assert voltages == {"in0": 0.5869, "xfrontend0.x3.1": 0.4657, "xfrontend0.xtia_pg": 0.4657, "tia0": -0.025}


def test_garbled_operating_points_fail():
    for log in ("", "Doing analysis at TEMP = 25 and TNOM = 27\n",
                OPERATING_POINT + "in0 = 5.9e-01\n",
                OPERATING_POINT.replace("-2.500000000e-02", "nan"),
                OPERATING_POINT.replace("-2.500000000e-02", "-2.5e-0x")):
        with pytest.raises(SimulationError):
            benches.node_voltages(log)
