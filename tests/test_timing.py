import numpy as np
import pytest

from tramline.timing import circular_mean, crossings, decision_offset, sample, wrap

PERIOD = 1e-9


def clock(time, delay, duty=0.5):
    return np.where(((time - delay) % PERIOD) < duty * PERIOD, 1.2, 0.0)


def ramp_clock(delay, edge=40e-12, cycles=6):
    time = np.arange(0, cycles * PERIOD, 1e-12)
    phase = (time - delay) % PERIOD
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / edge, 0, 1)
    return time, 1.2 * (rising - falling)


def test_rising_crossings_at_mid_edge():
    time, value = ramp_clock(delay=100e-12)
    edges = crossings(time, value, 0.6, +1)
    assert np.allclose(edges, 100e-12 + 20e-12 + np.arange(edges.size) * PERIOD, atol=0.5e-12)


def test_falling_crossings_are_half_a_period_later():
    time, value = ramp_clock(delay=100e-12)
    rising = crossings(time, value, 0.6, +1)
    falling = crossings(time, value, 0.6, -1)
    assert np.allclose(falling[:rising.size] - rising[:falling.size], PERIOD / 2, atol=0.5e-12)


def test_crossings_reject_nan():
    time, value = ramp_clock(delay=0)
    value[100] = np.nan
    with pytest.raises(ValueError):
        crossings(time, value, 0.6)


def test_crossings_reject_short_or_unequal_input():
    with pytest.raises(ValueError):
        crossings([0.0], [1.0], 0.5)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [1.0, 0.0], 0.5)


def test_sample_outside_record_fails():
    with pytest.raises(ValueError):
        sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [1.5])


def test_wrap_and_circular_mean_near_the_wrap():
    period = 500e-12
    assert wrap(260e-12, period) == pytest.approx(-240e-12)
    assert wrap(-260e-12, period) == pytest.approx(240e-12)
    phases = np.array([240e-12, -245e-12])
    assert circular_mean(phases, period) == pytest.approx(247.5e-12, abs=0.1e-12)
    assert np.mean(phases) == pytest.approx(-2.5e-12)
    assert circular_mean(np.array([10e-12, 30e-12]), period) == pytest.approx(20e-12, abs=1e-15)


def test_circular_mean_rejects_empty_and_balanced():
    with pytest.raises(ValueError):
        circular_mean(np.array([]), 1.0)
    with pytest.raises(ValueError):
        circular_mean(np.array([0.0, 0.5]), 1.0)


def sliding_case(decision_delay):
    """Alternating data whose transitions slide across the clock edges, and the decisions of a
    slicer that samples decision_delay after each edge."""
    step = 1e-12
    time = np.arange(0, 60 * PERIOD, step)
    transitions = np.array([k * PERIOD + 300e-12 + (k - 30) * 7e-12 for k in range(60)])
    level = np.zeros_like(time)
    for index, moment in enumerate(transitions):
        level[time >= moment] = 1.0 if index % 2 == 0 else -1.0
    edges = np.arange(1, 59) * PERIOD + 300e-12
    decisions = (np.interp(edges + decision_delay, time, level) > 0).astype(int)
    return time, level, edges, decisions


@pytest.mark.parametrize("delay", [40e-12, 120e-12, -30e-12])
def test_decision_offset_finds_the_sampling_delay(delay):
    time, level, edges, decisions = sliding_case(delay)
    offset, width, misses = decision_offset(time, level, edges, decisions)
    assert misses == 0
    assert offset == pytest.approx(delay, abs=8e-12)
    assert width < 20e-12


def test_decision_offset_sign_matters():
    time, level, edges, decisions = sliding_case(40e-12)
    offset, _, misses = decision_offset(time, -level, edges, decisions)
    assert misses > 0 or abs(offset - 40e-12) > 20e-12


def test_decision_offset_needs_matching_inputs():
    time, level, edges, decisions = sliding_case(40e-12)
    with pytest.raises(ValueError):
        decision_offset(time, level, edges, decisions[:-1])
    with pytest.raises(ValueError):
        decision_offset(time, level, np.array([]), np.array([]))
