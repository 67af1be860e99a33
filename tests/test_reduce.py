import pytest

from tramline.netlist import NetlistError, input_gates
from tramline.reduce import device, main, merge

HEAD = ".subckt blk a b g vdd vss"
TAIL = ".ends blk"


def merged(*lines):
    text, dropped = merge("\n".join([HEAD, *lines, TAIL]))
    return [device(line) for line in text.splitlines() if device(line)], text, dropped


def number(text):
    from tramline.reduce import value
    return value(text)


def test_swapped_fingers_merge_with_their_diffusion_turned():
    devices, _, _ = merged(
        "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=2p ps=2u w=2u l=0.13u",
        "X2 b g a vss sg13_lv_nmos ad=5p pd=5u as=7p ps=7u w=2u l=0.13u")
    assert len(devices) == 1
    name, pins, model, parameters = devices[0]
    assert (name, pins, parameters["m"]) == ("X1", ["a", "g", "b", "vss"], "2")
    assert number(parameters["ad"]) == pytest.approx(4e-12)
    assert number(parameters["as"]) == pytest.approx(3.5e-12)
    assert number(parameters["pd"]) == pytest.approx(4e-6)
    assert number(parameters["ps"]) == pytest.approx(3.5e-6)


def test_a_multiplier_weighs_its_diffusion():
    devices, _, _ = merged(
        "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u m=3",
        "X2 a g b vss sg13_lv_nmos ad=5p pd=1u as=1p ps=1u w=2u l=0.13u")
    parameters = devices[0][3]
    assert parameters["m"] == "4"
    assert number(parameters["ad"]) == pytest.approx(2e-12)


def test_other_gate_width_or_model_stays_apart():
    devices, _, _ = merged(
        "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u",
        "X2 a vdd b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u",
        "X3 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=3u l=0.13u",
        "X4 a g b vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u")
    assert [entry[0] for entry in devices] == ["X1", "X2", "X3", "X4"]
    assert all(entry[3]["m"] == "1" for entry in devices)


def test_shorted_dummy_is_left_out_and_other_lines_kept():
    devices, text, dropped = merged(
        "X1 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=1u as=0 ps=0 w=2u l=0.18u",
        "X2 a vss cap_cmim l=1.15u w=1.14u",
        "C1 a vss 1.5f")
    assert dropped == 1 and devices == []
    assert "X2 a vss cap_cmim l=1.15u w=1.14u" in text and "C1 a vss 1.5f" in text


@pytest.mark.parametrize("line", [
    "X1 a g b vss sg13_lv_nmos pd=1u as=1p ps=1u w=2u l=0.13u",
    "X1 a g b vss sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=2u l=0.13u",
    "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u m=1.5",
    "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u ng=2",
    "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u stray"])
def test_a_garbled_finger_fails(line):
    with pytest.raises(NetlistError):
        merge("\n".join([HEAD, line, TAIL]))


def test_continuation_fails():
    with pytest.raises(NetlistError):
        merge("\n".join([HEAD, "X1 a g b vss sg13_lv_nmos ad=1p pd=1u", "+ as=1p ps=1u w=2u l=0.13u", TAIL]))


def test_command_fails_on_a_missing_or_empty_netlist(tmp_path):
    assert main(["reduce", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(f"{HEAD}\nC1 a vss 1f\n{TAIL}\n")
    assert main(["reduce", str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


DESER = """.subckt deser d clk q vdd vss
xm1 ckb clk vss vss sg13_lv_nmos w=3u l=0.13u
xm2 ckb clk vdd vdd sg13_lv_pmos w=6u l=0.13u
xm3 d_b d vss vss sg13_lv_nmos w=0.42u l=0.13u
xm4 q ckb d_b vss sg13_lv_nmos w=0.42u l=0.13u
cw_ckb ckb 0 6f
cw_q q 0 2f
.ends deser
"""


def test_input_gates_keep_the_gated_transistors_and_their_wire():
    lines = input_gates([DESER], "deser", ["d", "clk"], "deser_inputs")
    assert lines[0] == ".subckt deser_inputs d clk q vdd vss" and lines[-1] == ".ends deser_inputs"
    assert [line.split()[0] for line in lines[1:-1]] == ["xm1", "xm2", "xm3", "cw_ckb"]


def test_input_gates_fail_on_a_missing_cell_or_port():
    with pytest.raises(NetlistError):
        input_gates([DESER], "deser4", ["d"], "load")
    with pytest.raises(NetlistError):
        input_gates([DESER], "deser", ["e"], "load")
    with pytest.raises(NetlistError):
        input_gates([DESER], "deser", ["q"], "load")
