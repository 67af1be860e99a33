import numpy as np
import pytest

from tramline import lane_deck
from tramline.spice import SimulationError

VDD = 1.2
UI = 500e-12


def sliding_run(instant, count=50, start=-250e-12, step=14e-12, odd_skew=0.0):
    """Alternating data sliding step a bit, clocks every 1 ns, and slicers that decide the sign of
    the signal instant after their own edge."""
    time = np.arange(0, 2e-9 + count * UI + 1e-9, 1e-12)
    transitions = np.array([2e-9 + k * UI + start + step * k for k in range(count)])
    bit = np.searchsorted(transitions, time, side="right") - 1
    signal = np.where(bit % 2 == 1, 0.3, -0.3)
    even_edges = np.arange(1.1e-9, time[-1], 1e-9)
    odd_edges = even_edges + UI + odd_skew
    waves = {"time": time, "v(ref)": signal, "v(tia_out)": np.zeros_like(time)}
    for name, edges in (("v(xlane.clk_bit)", even_edges), ("v(xlane.xbit.clkb)", odd_edges)):
        phase = np.searchsorted(edges, time, side="right")
        waves[name] = np.where((phase > 0) & (time - edges[np.maximum(phase - 1, 0)] < 250e-12), VDD, 0.0)
    for side, name, edges in (("even", "v(xlane.xbit.d_even)", even_edges),
                              ("odd", "v(xlane.xbit.d_odd)", odd_edges)):
        decided = np.interp(edges + instant[side], time, signal) > 0
        index = np.searchsorted(edges + 300e-12, time, side="right") - 1
        waves[name] = np.where((index >= 0) & decided[np.maximum(index, 0)], VDD, 0.0)
    return waves


@pytest.mark.parametrize("instant", [{"even": 60e-12, "odd": 110e-12}, {"even": 110e-12, "odd": 60e-12}])
def test_known_decision_instants(instant):
    result = lane_deck.sampling_instants(sliding_run(instant), VDD, 2e-9 + 10 * UI)
    for side in ("even", "odd"):
        assert result[side]["offset"] == pytest.approx(instant[side], abs=15e-12)
        assert result[side]["band"] < 30e-12


def test_sweep_that_misses_the_instant_fails():
    # at 3 ps a bit the transitions move from about 180 to 300 ps after the edges over the window
    waves = sliding_run({"even": 60e-12, "odd": 60e-12}, step=3e-12)
    with pytest.raises(SimulationError, match="never crossed"):
        lane_deck.sampling_instants(waves, VDD, 2e-9 + 10 * UI)
