import numpy as np
import pytest

from tramline.settle import change, drift_at_end, period_mean, read_node_table

PERIOD = 1e-9


def ripple(time, level, amplitude=0.05):
    # a 1 GHz ripple that a clock period's mean must remove
    return level + amplitude * np.sin(2 * np.pi * time / PERIOD)


def test_period_mean_removes_the_clock_ripple():
    time = np.linspace(0, 10e-9, 2001)
    assert period_mean(time, ripple(time, 0.6), 5e-9) == pytest.approx(0.6, abs=1e-5)


def test_change_of_a_ramp_keeps_its_sign_and_size():
    time = np.linspace(0, 400e-9, 80001)
    rising = ripple(time, 0.5 + 2e-3 * time / 100e-9)
    assert change(time, rising, 0, 400e-9) == pytest.approx(7.98e-3, rel=0.01)
    assert drift_at_end(time, rising) == pytest.approx(2e-3, rel=0.01)
    assert drift_at_end(time, 1.0 - rising) == pytest.approx(-2e-3, rel=0.01)


def test_settling_exponential_reads_its_last_span():
    time = np.linspace(0, 400e-9, 80001)
    tau = 50e-9
    settling = ripple(time, 0.6 - 0.1 * np.exp(-time / tau))
    expected = 0.1 * (np.exp(-300.5e-9 / tau) - np.exp(-399.5e-9 / tau))
    assert drift_at_end(time, settling) == pytest.approx(expected, rel=0.02)
    assert abs(drift_at_end(time[time <= 200e-9], settling[time <= 200e-9])) > 1e-3


@pytest.mark.parametrize("time, value", [
    (np.linspace(0, 50e-9, 101), np.ones(101)),
    (np.linspace(0, 400e-9, 101), np.ones(100)),
    (np.linspace(0, 400e-9, 101), np.full(101, np.nan)),
    (np.array([]), np.array([])),
])
def test_short_or_garbled_run_fails(time, value):
    with pytest.raises(ValueError):
        drift_at_end(time, value)


CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_node_table_of_an_rc_from_ngspice():
    # 1 kohm into 1 pF driven by 1 ns pulses every 2 ns, sampled every 1 ns
    time, nodes = read_node_table(CASES / "settle_all_table.txt")
    assert sorted(nodes) == ["a", "x1.m"]
    assert time[-1] == pytest.approx(10e-9)
    assert nodes["a"][-1] == pytest.approx(1.0)
    assert nodes["x1.m"][-1] == pytest.approx(0.731, abs=0.002)
    assert nodes["x1.m"][-2] == pytest.approx(0.274, abs=0.002)


def test_garbled_node_table_fails(tmp_path):
    text = (CASES / "settle_all_table.txt").read_text().splitlines()
    cases = {"short_row": text[:3] + [" ".join(text[3].split()[:-1])] + text[4:],
             "word": text[:3] + [text[3].replace("e-09", "x-09", 1)] + text[4:],
             "scales": text[:3] + [text[3].split()[0] + " 0 9e-9 0 0"] + text[4:],
             "empty": []}
    for name, lines in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(lines))
        with pytest.raises(ValueError):
            read_node_table(path)
    with pytest.raises((ValueError, OSError)):
        read_node_table(tmp_path / "missing.txt")
