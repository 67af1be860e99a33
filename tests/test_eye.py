import math

import numpy as np
import pytest

from tramline.eye import eye, find_delay
from tramline.prbs import prbs7

UI = 500e-12
T_FIRST = 1e-9
AMPLITUDE = 0.2
BITS = prbs7(160)


def raised_cosine_step(x, rise):
    phase = np.clip((x + rise / 2) / rise, 0.0, 1.0)
    return 0.5 * (1 - np.cos(np.pi * phase))


def nrz(t, bits, delay, rise=UI):
    levels = 2.0 * np.asarray(bits) - 1.0
    steps = np.diff(np.concatenate(([-1.0], levels)))
    v = np.full_like(t, -1.0)
    for k in np.flatnonzero(steps):
        v += steps[k] * raised_cosine_step(t - T_FIRST - delay - k * UI, rise)
    return AMPLITUDE * v


def record(extra_ui=25):
    return T_FIRST + UI * np.arange(0, (BITS.size + extra_ui) * 100) / 100


def test_clean_eye_height_width_and_centre():
    t = record()
    delay = 0.7337e-9
    result = eye(t, nrz(t, BITS, delay), BITS, UI, T_FIRST)
    assert result.height == pytest.approx(2 * AMPLITUDE, rel=0.02)
    assert result.width == pytest.approx(1.0, abs=0.02)
    assert result.delay == pytest.approx(delay, abs=UI / 500)
    assert result.delay + result.phase == pytest.approx(delay + UI / 2, abs=UI / 25)


def test_flipped_sign_closes_the_eye():
    t = record()
    result = eye(t, -nrz(t, BITS, 0.73e-9), BITS, UI, T_FIRST)
    assert result.height < -AMPLITUDE
    assert result.width == 0.0


def test_shifted_copy_moves_the_delay_only():
    t = record()
    near = eye(t, nrz(t, BITS, 0.3e-9), BITS, UI, T_FIRST)
    far = eye(t, nrz(t, BITS, 0.3e-9 + 3.3 * UI), BITS, UI, T_FIRST)
    assert near.delay == pytest.approx(0.3e-9, abs=UI / 500)
    assert far.delay == pytest.approx(0.3e-9 + 3.3 * UI, abs=UI / 500)
    assert far.height == pytest.approx(near.height, rel=0.01)
    assert far.width == pytest.approx(near.width, abs=0.01)


def test_delay_beyond_the_search_is_not_found():
    t = record(40)
    assert find_delay(t, nrz(t, BITS, 12.4 * UI), BITS, UI, T_FIRST) == pytest.approx(12.4 * UI, abs=UI / 100)
    result = eye(t, nrz(t, BITS, 12.4 * UI), BITS, UI, T_FIRST, max_delay_ui=10)
    assert result.height < 0


@pytest.mark.parametrize("postcursor", [0.25, 0.5])
def test_postcursor_isi(postcursor):
    # a postcursor of a times the cursor, sharing its raised-cosine edges of one UI,
    # leaves 2A(1 - a) of height and opens asin(a)/pi UI after the bit boundary
    t = record()
    v = nrz(t, BITS, 0.6e-9) + postcursor * nrz(t, BITS, 0.6e-9 + UI)
    result = eye(t, v, BITS, UI, T_FIRST)
    assert result.height == pytest.approx(2 * AMPLITUDE * (1 - postcursor), rel=0.02)
    assert result.width == pytest.approx(1 - math.asin(postcursor) / math.pi, rel=0.02)
    centre = 0.6e-9 + UI * (1 + math.asin(postcursor) / math.pi) / 2
    assert result.delay + result.centre == pytest.approx(centre, abs=UI / 50)


def dented(t, bits, dents):
    v = nrz(t, bits, 0.0, rise=UI / 2)
    for bit, depth in dents.items():
        inside = (t >= T_FIRST + bit * UI) & (t < T_FIRST + (bit + 1) * UI)
        v[inside] += depth if bits[bit] == 0 else -depth
    return v


@pytest.mark.parametrize("first, second", [(0.04, 0.08), (0.08, 0.04)])
def test_worst_one_and_worst_zero_in_either_order(first, second):
    t = record()
    ones = np.flatnonzero(BITS == 1)
    zeros = np.flatnonzero(BITS == 0)
    dents = {ones[10]: first, ones[50]: second, zeros[20]: first / 2, zeros[60]: second / 2}
    result = eye(t, dented(t, BITS, dents), BITS, UI, T_FIRST)
    assert result.height == pytest.approx(2 * AMPLITUDE - 0.08 - 0.04, rel=0.02)


def test_settling_bits_are_left_out():
    t = record()
    v = nrz(t, BITS, 0.4e-9)
    v[t < T_FIRST + 12 * UI] = 0.0
    assert eye(t, v, BITS, UI, T_FIRST).height <= 0
    assert eye(t, v, BITS, UI, T_FIRST, settle_bits=12).height == pytest.approx(2 * AMPLITUDE, rel=0.02)


def test_nan_raises():
    t = record()
    v = nrz(t, BITS, 0.4e-9)
    v[5000] = np.nan
    with pytest.raises(ValueError):
        eye(t, v, BITS, UI, T_FIRST)


@pytest.mark.parametrize("case", ["empty", "length", "order", "bits", "short", "early"])
def test_bad_input_raises(case):
    t = record()
    v = nrz(t, BITS, 0.4e-9)
    bits, t_first = BITS, T_FIRST
    if case == "empty":
        t, v = t[:0], v[:0]
    elif case == "length":
        v = v[:-1]
    elif case == "order":
        t = t[::-1]
    elif case == "bits":
        bits = BITS * 2
    elif case == "short":
        t, v = t[:2500], v[:2500]
    elif case == "early":
        t_first = t[0] - UI
    with pytest.raises(ValueError):
        eye(t, v, bits, UI, t_first)
