import numpy as np
import pytest

from model import bench
from tramline.spice import SimulationError

PERIOD = 1e-9


def clock(time, rise, high=1.2):
    """A 1 GHz clock whose rising edges fall at rise + k ns, low before the first."""
    phase = (time - rise) % PERIOD
    return np.where((time >= rise) & (phase < PERIOD / 2), high, 0.0)


def test_clock_latency_follows_the_inverting_path():
    time = np.arange(0, 30e-9, 1e-12)
    waves = {"time": time,
             "v(cin)": clock(time, 2e-9),
             # the tia inverts: the squared clock rises 540 ps after the driver's falling input edge
             "v(xlane.xclock.clk_square)": clock(time, 2.5e-9 + 540e-12),
             "v(xlane.clk_coarse)": clock(time, 2.5e-9 + 540e-12 + 600e-12),
             "v(xlane.clk_bit)": clock(time, 2.5e-9 + 540e-12 + 600e-12 + 350e-12)}
    latency = bench.clock_latency(waves, 1.2, 1.2, 5e-9)
    assert latency == pytest.approx(500e-12 + 540e-12 + 600e-12 + 350e-12, abs=2e-12)


def test_first_edge_after_needs_an_edge_within_a_period():
    assert bench.first_edge_after([1.3e-9, 2.3e-9], [1.0e-9], PERIOD) == pytest.approx([0.3e-9])
    with pytest.raises(SimulationError):
        bench.first_edge_after([3.5e-9], [1.0e-9, 2.0e-9], PERIOD)
