import numpy as np
import pytest
from scipy.special import erfcinv

from model import stateye

UI = 500e-12
STEP = 10e-12


def rc_pulse(tau, span_ui=12, delay=100e-12):
    """Response of a first-order RC to a one-UI pulse of 1 V, sampled every STEP."""
    t = np.arange(int(span_ui * UI / STEP)) * STEP - delay
    rise = np.where(t > 0, 1 - np.exp(-np.clip(t, 0, None) / tau), 0.0)
    fall = np.where(t > UI, 1 - np.exp(-np.clip(t - UI, 0, None) / tau), 0.0)
    return rise - fall


def tap_pulse(taps, span_ui=10):
    """A pulse whose value over the whole of UI k is taps[k]."""
    pulse = np.zeros(int(span_ui * UI / STEP))
    for k, tap in enumerate(taps):
        pulse[int(k * UI / STEP):int((k + 1) * UI / STEP)] = tap
    return pulse


def test_rc_pulse_eye_has_known_height():
    tau = 200e-12
    pulses = stateye.Pulses(STEP, rc_pulse(tau))
    opening = stateye.peak_distortion(pulses)
    # at the end of the pulse the cursor is 1 - a and the ISI taps are (1 - a) a^k, a = exp(-UI/tau)
    a = np.exp(-UI / tau)
    expected = (1 - a) - (1 - a) * a / (1 - a)
    assert opening.height == pytest.approx(expected, abs=2e-3)
    assert 0.2 < opening.width < 1.0


def test_two_tap_isi_height_and_level():
    pulses = stateye.Pulses(STEP, tap_pulse([0.0, 0.4, 0.1]))
    lowest, highest = stateye.worst_levels(pulses, 0.75e-9)
    assert lowest == pytest.approx(0.4)
    assert highest == pytest.approx(0.1)
    opening = stateye.peak_distortion(pulses)
    assert opening.height == pytest.approx(0.3)
    # flat taps leave the eye open over the whole UI
    assert opening.width == pytest.approx(1.0, abs=0.02)


def test_negative_isi_and_crosstalk_close_the_eye_by_their_magnitude():
    victim = tap_pulse([0.0, 0.4, -0.1])
    neighbour = tap_pulse([0.0, 0.02, -0.03])
    alone = stateye.peak_distortion(stateye.Pulses(STEP, victim))
    coupled = stateye.peak_distortion(stateye.Pulses(STEP, victim, [neighbour, neighbour]))
    assert alone.height == pytest.approx(0.3)
    assert coupled.height == pytest.approx(0.3 - 2 * 0.05)


def test_density_of_two_taps():
    pulses = stateye.Pulses(STEP, tap_pulse([0.0, 0.4, 0.1, -0.05]))
    cursor, levels, density = stateye.pattern_density(pulses, 0.75e-9)
    assert cursor == pytest.approx(0.4)
    assert density.sum() == pytest.approx(1.0)
    occupied = levels[density > 0]
    assert occupied == pytest.approx([-0.05, 0.0, 0.05, 0.1], abs=1e-4)


def test_gaussian_bathtub_edge_at_known_q():
    # flat eye of +-0.2 V about the threshold with noise only: rate = Q(0.2 / sigma)
    q = np.sqrt(2) * erfcinv(2e-12)
    sigma = 0.2 / q
    pulses = stateye.Pulses(STEP, tap_pulse([0.0, 0.4]))
    rate = stateye.error_rate(pulses, 0.75e-9, 0.2, sigma)
    assert rate == pytest.approx(1e-12, rel=0.02)
    assert stateye.error_rate(pulses, 0.75e-9, 0.2, sigma / 2) < 1e-40


def test_jitter_moves_the_bathtub_edges_by_q_sigma():
    pulses = stateye.Pulses(STEP, rc_pulse(30e-12, delay=0.0))
    q = np.sqrt(2) * erfcinv(2e-12)
    instants, clean = stateye.bathtub(pulses, 0.5, 0.0, 0.0, 0.0)
    quiet = stateye.opening_at(instants, clean)
    instants, rates = stateye.bathtub(pulses, 0.5, 0.0, 2e-12, 0.0)
    jittered = stateye.opening_at(instants, rates)
    assert jittered[0] - quiet[0] == pytest.approx(q * 2e-12, abs=1.5e-12)
    assert quiet[1] - jittered[1] == pytest.approx(q * 2e-12, abs=1.5e-12)
    instants, rates = stateye.bathtub(pulses, 0.5, 0.0, 0.0, 20e-12)
    duty = stateye.opening_at(instants, rates)
    assert (duty[1] - duty[0]) == pytest.approx(quiet[1] - quiet[0] - 20e-12, abs=2e-12)


def test_opening_edges_interpolate_on_the_log_rate():
    instants = np.arange(7) * 1e-12
    rates = np.array([1e-6, 1e-10, 1e-14, 1e-20, 1e-14, 1e-10, 1e-6])
    left, right = stateye.opening_at(instants, rates)
    assert left == pytest.approx(1.5e-12)
    assert right == pytest.approx(4.5e-12)
    assert stateye.opening_at(instants, np.full(7, 1e-3)) is None


def test_worst_bit_is_found_in_either_order():
    edges = (0.0, 300e-12)
    for offsets in ([0.0, 40e-12, -10e-12], [-10e-12, 40e-12, 0.0]):
        margins = stateye.bit_margins(edges, 150e-12, offsets)
        assert np.min(margins) == pytest.approx(2 * 110e-12 / UI)
        assert margins[np.argmin(margins)] == pytest.approx(0.44)


def test_deskew_residual_is_within_half_a_step():
    residual = stateye.deskew_residuals([-13e-12, 0.0, 4e-12], 7e-12)
    assert residual == pytest.approx([1e-12, 0.0, -3e-12])


def test_garbled_pulses_fail():
    with pytest.raises(ValueError):
        stateye.Pulses(STEP, np.array([0.0, np.nan] * 100))
    with pytest.raises(ValueError):
        stateye.Pulses(STEP, np.zeros(10))
    with pytest.raises(ValueError):
        stateye.Pulses(STEP, -tap_pulse([0.0, 0.4]))
    with pytest.raises(ValueError):
        stateye.opening_at([0.0, 1.0, 2.0], [1e-3, -1.0, 1e-3])
