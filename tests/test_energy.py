from pathlib import Path

import numpy as np
import pytest

from tramline.energy import energy_per_bit
from tramline.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"
T = np.arange(0, 10001) * 1e-12
RATE = 2e9


def constant(milliamps):
    # ngspice's sign: negative while the source delivers
    return np.full(T.shape, -milliamps * 1e-3)


def test_constant_current():
    supplies = [(1.2, constant(2.0), "data")]
    assert energy_per_bit(T, supplies, 1e-9, 9e-9, RATE) == pytest.approx(1.2, rel=1e-9)


def test_twice_the_current_gives_twice_the_energy():
    single = energy_per_bit(T, [(1.2, constant(1.5), "data")], 1e-9, 9e-9, RATE)
    double = energy_per_bit(T, [(1.2, constant(3.0), "data")], 1e-9, 9e-9, RATE)
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_clock_share_applies_to_the_clock_only():
    supplies = [(1.2, constant(2.0), "data"), (1.2, constant(8.0), "clock")]
    assert energy_per_bit(T, supplies, 1e-9, 9e-9, RATE) == pytest.approx(1.2 + 4.8 / 16, rel=1e-9)
    swapped = [(1.2, constant(2.0), "clock"), (1.2, constant(8.0), "data")]
    assert energy_per_bit(T, swapped, 1e-9, 9e-9, RATE) == pytest.approx(4.8 + 1.2 / 16, rel=1e-9)
    assert energy_per_bit(T, supplies, 1e-9, 9e-9, RATE, clock_share=0.5) == pytest.approx(1.2 + 2.4, rel=1e-9)


def test_window_takes_the_mean_inside_only():
    current = np.where(T < 5e-9, -1e-3, -3e-3)
    assert energy_per_bit(T, [(1.0, current, "data")], 4e-9, 6e-9, RATE) == pytest.approx(1.0, rel=1e-3)
    assert energy_per_bit(T, [(1.0, current, "data")], 6e-9, 8e-9, RATE) == pytest.approx(1.5, rel=1e-9)


def test_circuit_sign_is_refused():
    with pytest.raises(ValueError, match="ngspice"):
        energy_per_bit(T, [(1.2, -constant(2.0), "data")], 1e-9, 9e-9, RATE)


def test_ngspice_rc_charge():
    # 1 V charging 1 pF through 1 kOhm from 1 ns: the source delivers C * V * v(out)
    waves = read_wrdata(CASES / "rc_small.txt")
    t = waves["time"]
    supplies = [(1.0, waves["i(v1)"], "data")]
    energy = energy_per_bit(t, supplies, 1e-9, 3e-9, bit_rate=0.5e9)
    assert energy == pytest.approx(waves["v(out)"][-1], rel=0.01)
    assert energy == pytest.approx(1 - np.exp(-2), rel=0.01)


@pytest.mark.parametrize("case", ["empty", "reversed", "outside", "nan", "kind", "length", "voltage",
                                  "clock only", "none", "rate"])
def test_bad_input_raises(case):
    supplies = [(1.2, constant(2.0), "data")]
    t_start, t_stop, rate = 1e-9, 9e-9, RATE
    if case == "empty":
        t_stop = t_start
    elif case == "reversed":
        t_start, t_stop = t_stop, t_start
    elif case == "outside":
        t_stop = 11e-9
    elif case == "nan":
        current = constant(2.0)
        current[300] = np.nan
        supplies = [(1.2, current, "data")]
    elif case == "kind":
        supplies = [(1.2, constant(2.0), "data"), (1.2, constant(2.0), "analog")]
    elif case == "length":
        supplies = [(1.2, constant(2.0)[:-1], "data")]
    elif case == "voltage":
        supplies = [(0.0, constant(2.0), "data")]
    elif case == "clock only":
        supplies = [(1.2, constant(2.0), "clock")]
    elif case == "none":
        supplies = []
    elif case == "rate":
        rate = 0.0
    with pytest.raises(ValueError):
        energy_per_bit(T, supplies, t_start, t_stop, rate)
