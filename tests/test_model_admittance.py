import numpy as np
import pytest

from model.admittance import BAND, FitError, fit_pad, in_band, pad_model

SWEEP = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 20)


def values(fit):
    return fit["c"], fit["r"], fit["l"], fit["g_parallel"]


@pytest.mark.parametrize("pad", [(400e-15, 41.0, 0.83e-9, 1 / 27.5), (60e-15, 50.0, 0.7e-9, 0.01),
                                 (120e-15, 48.0, 1.5e-9, 0.0)])
def test_known_pad_is_recovered(pad):
    fit = fit_pad(SWEEP, pad_model(SWEEP, *pad))
    assert fit["c"] == pytest.approx(pad[0], rel=1e-6)
    assert fit["r"] == pytest.approx(pad[1], rel=1e-6)
    assert fit["l"] == pytest.approx(pad[2], rel=1e-6)
    assert fit["g_parallel"] == pytest.approx(pad[3], rel=1e-6, abs=1e-9)
    assert fit["worst"] < 1e-6


def test_pad_is_not_the_susceptance_at_100mhz():
    # the extracted front end at typ: the branch cancels the pad at low frequency
    pad = (397.6e-15, 40.96, 0.8275e-9, 0.03625)
    admittance = pad_model(SWEEP, *pad)
    at = np.argmin(np.abs(SWEEP - 100e6))
    assert admittance[at].imag / (2 * np.pi * SWEEP[at]) < 0
    assert fit_pad(SWEEP, admittance)["c"] == pytest.approx(pad[0], rel=1e-6)


def test_noise_of_a_tenth_of_a_percent_moves_c_little():
    pad = (397.6e-15, 40.96, 0.8275e-9, 0.03625)
    ripple = 1 + 1e-3 * np.cos(np.arange(SWEEP.size) * 2.3)
    fit = fit_pad(SWEEP, pad_model(SWEEP, *pad) * ripple)
    assert fit["c"] == pytest.approx(pad[0], rel=0.1)


def test_branch_far_above_the_band_trades_off_with_c():
    # the branch turns inductive only near R / (2 pi L), 160 GHz, so over the band it gives
    # the same jw(C - L / R^2) as a smaller C would
    sweep = np.logspace(np.log10(50e6), np.log10(1e9), 14)
    with pytest.raises(FitError, match="trades off"):
        fit_pad(sweep, pad_model(sweep, 100e-15, 50.0, 50e-12))


def test_narrow_band_fails():
    sweep = np.linspace(90e6, 110e6, 10)
    with pytest.raises(FitError, match="spans less"):
        fit_pad(sweep, pad_model(sweep, 100e-15, 41.0, 0.8e-9, 0.03))


def test_negative_c_fails():
    with pytest.raises(FitError, match="C is .*not positive"):
        fit_pad(SWEEP, pad_model(SWEEP, -20e-15, 50.0, 1e-9, 0.01))


def test_poor_fit_fails():
    # a second branch with its own corner inside the band is outside the model
    extra = 2j * np.pi * SWEEP * 1e-12 / (1 + 2j * np.pi * SWEEP * 1e-12 * 200)
    with pytest.raises(FitError, match="misses the admittance"):
        fit_pad(SWEEP, pad_model(SWEEP, 400e-15, 41.0, 0.83e-9, 1 / 27.5) + extra)


@pytest.mark.parametrize("broken", ["nan", "empty", "short", "zero", "length", "order"])
def test_garbled_admittance_fails(broken):
    frequency = SWEEP.copy()
    admittance = pad_model(SWEEP, 400e-15, 41.0, 0.83e-9, 1 / 27.5)
    if broken == "nan":
        admittance[5] = np.nan
    elif broken == "empty":
        frequency, admittance = frequency[:0], admittance[:0]
    elif broken == "short":
        frequency, admittance = frequency[:5], admittance[:5]
    elif broken == "zero":
        admittance[3] = 0
    elif broken == "length":
        admittance = admittance[:-1]
    else:
        frequency = frequency[::-1]
    with pytest.raises(FitError):
        fit_pad(frequency, admittance)


def test_band_keeps_its_ends():
    sweep = np.logspace(7, np.log10(4e9), 27)
    frequency, _ = in_band(sweep, np.ones(sweep.size))
    assert frequency[0] == pytest.approx(50.18e6, rel=1e-3)
    assert frequency[-1] == pytest.approx(4e9)
    assert frequency.size == 20
