import numpy as np
import pytest

from model import bench, columns, parameters, trim


def valid():
    return {"corner": "typ", "source": "test", "ui_ps": 500, "pulse_step_ps": 10.0,
            "pulse_mv": [0.0, 100.0, 50.0], "neighbour_mv": [0.0, 5.0, -3.0], "zero_mv": -200.0,
            "tx_offset_mv": 3.0, "idle_mv": 0.5, "trim_mv": [float(-2 * c) for c in range(-63, 64)],
            "offset_sigma_mv": 15.0, "delay_ps": [900.0 + 10 * w for w in range(256)],
            "fine_ps": [10.0 * f for f in range(16)], "decision_ps": {"even": 80.0, "odd": 85.0},
            "duty_ps": 2.0, "skew_ps": [-0.4 * (15 - b) for b in range(16)],
            "word_latency_bits": {"base": 7, "by_fine": [0] * 16}, "noise_mv_rms": 1.0, "jitter_ps_rms": 2.0}


def test_round_trip(tmp_path):
    path = tmp_path / "link_typ.json"
    parameters.write(valid(), path)
    assert parameters.read(path)["trim_mv"][0] == 126.0


@pytest.mark.parametrize("change", [
    lambda p: p.pop("duty_ps"),
    lambda p: p.update(extra=1),
    lambda p: p.update(trim_mv=p["trim_mv"][:-1]),
    lambda p: p.update(ui_ps=250),
    lambda p: p.update(zero_mv=float("nan")),
    lambda p: p.update(decision_ps={"even": 1.0}),
    lambda p: p.update(word_latency_bits={"base": 7.5, "by_fine": [0] * 16}),
    lambda p: p.update(neighbour_mv=[1.0]),
])
def test_garbled_parameters_fail(change):
    data = valid()
    change(data)
    with pytest.raises(parameters.ParameterError):
        parameters.check(data)


def test_missing_or_broken_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.read(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(parameters.ParameterError):
        parameters.read(tmp_path / "bad.json")


def test_trim_is_interpolated_between_measured_codes():
    codes = [0, 1, -1, 2, -2, 4, -4, 8, -8, 16, -16, 32, -32, 63, -63]
    # 2 mV a code on the positive side, 3 mV on the negative side, code 0 at +1 mV
    trips = [1.0 + (-2.0 * c if c > 0 else -3.0 * c) for c in codes]
    shifts, _ = trim.compose(codes, trips)
    assert shifts[63] == 0.0
    assert shifts[63 + 40] == pytest.approx(-80.0)
    assert shifts[63 - 40] == pytest.approx(120.0)
    assert shifts[63 + 63] == pytest.approx(-126.0)
    assert shifts[0] == pytest.approx(189.0)


def test_bank_that_does_not_add_is_not_summed():
    codes = [0, 1, -1, 2, -2, 4, -4, 8, -8, 16, -16, 32, -32, 48, -48, 63, -63]
    values = {0: 0, 1: -2, 2: -4, 4: -8, 8: -16, 16: -32, 32: -64, 48: -80, 63: -90}
    trips = [float(values[abs(c)]) * (1 if c >= 0 else -1) for c in codes]
    shifts, errors = trim.compose(codes, trips)
    assert shifts[63 + 63] == pytest.approx(-90.0)
    assert shifts[63 + 56] == pytest.approx(-80.0 - 8 * 10 / 15)
    # the sum of the bits of 63 would give -126 against -90 measured
    assert errors[63] == pytest.approx(-126.0 + 90.0)
    assert errors[-63] == pytest.approx(126.0 - 90.0)


def test_unresolved_code_is_left_out_and_the_end_extended():
    codes = [0, 1, -1, 16, -16, 32, -32, 63, -63]
    trips = [0.0, -2.0, 2.0, -32.0, 32.0, -64.0, 64.0, -126.0, 500.0]
    resolved = [True] * 8 + [False]
    shifts, _ = trim.compose(codes, trips, resolved)
    assert shifts[0] == pytest.approx(126.0)
    with pytest.raises(ValueError):
        trim.compose([0, 1, -1], [0.0, 1.0, -1.0], [True, True, False])
    with pytest.raises(ValueError):
        trim.compose([0, 1, 1], [0.0, 1.0, 1.0])


def test_delays_follow_a_chain_longer_than_a_period():
    time = np.arange(0, 5e-9, 1e-12)

    def clock(delay):
        return np.where(((time - delay) % 1e-9) < 0.5e-9, 1.2, 0.0) * (time >= delay)

    nodes = [clock(0.5e-9 + 0.3e-9 * k) for k in range(1, 6)]
    delays = bench.edge_delays(time, clock(0.5e-9), nodes, 0.6, 0.2e-9, reach=2e-9)
    assert delays == pytest.approx([0.3e-9 * k for k in range(1, 6)], abs=2e-12)


def edge(time, at, rising=True, vdd=1.2):
    ramp = np.clip((time - at) / 20e-12, 0.0, 1.0)
    return vdd * (ramp if rising else 1.0 - ramp)


def test_delay_tables_from_the_line_run_and_the_copies_run():
    line_time = np.arange(0, 4.8e-9, 1e-12)
    line = {"time": line_time, "v(clock_in)": edge(line_time, 0.5e-9)}
    for tap in range(32):
        line[f"v(xcoarse.u{tap})"] = edge(line_time, 0.56e-9 + 0.08e-9 * tap, rising=False)
    copies_time = np.arange(0, 1.8e-9, 2e-12)
    copies = {"time": copies_time, "v(lumped)": edge(copies_time, 0.6e-9), "v(spine0)": edge(copies_time, 0.6e-9)}
    for code in range(16):
        copies[f"v(fine{code}_clk)"] = edge(copies_time, 0.8e-9 + 0.01e-9 * code)
    for bit in range(16):
        copies[f"v(spine{bit + 1})"] = edge(copies_time, 0.65e-9 - 0.002e-9 * bit)
    taps, fine, spine = bench.delay_tables(line, copies, 1.2)
    assert taps == pytest.approx(0.08e-9 * np.arange(32), abs=1e-13)
    assert fine == pytest.approx(0.01e-9 * np.arange(16), abs=1e-13)
    assert spine == pytest.approx(0.002e-9 * (15 - np.arange(16)), abs=1e-13)

    # a copies run that stops before a period has passed leaves no reference edge
    short = {name: values[copies_time < 1.4e-9] for name, values in copies.items()}
    with pytest.raises(bench.SimulationError):
        bench.delay_tables(line, short, 1.2)


def test_columns_read_and_garbled_fail(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("v-sweep into_up into_down\n0 1e-3 2e-3\n0.1 1.5e-3 2.5e-3\n")
    table = columns.read_columns(path)
    assert table["scale"].tolist() == [0, 0.1]
    assert table["into_down"][1] == 2.5e-3
    path.write_text("v-sweep into_up\n0 1e-3\n0.1 x\n")
    with pytest.raises(columns.ColumnError):
        columns.read_columns(path)
    path.write_text("v-sweep into_up\n0 1e-3 4\n")
    with pytest.raises(columns.ColumnError):
        columns.read_columns(path)
    with pytest.raises(columns.ColumnError):
        columns.read_columns(tmp_path / "none.txt")
