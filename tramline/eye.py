from typing import NamedTuple

import numpy as np

PHASE_STEPS = 50
MIN_EYE_BITS = 16


class Eye(NamedTuple):
    height: float
    width: float
    phase: float
    centre: float
    delay: float


def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time {t.shape} and signal {v.shape} must be one-dimensional and equal")
    if t.size < 2:
        raise ValueError("waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _check_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bits must be a non-empty one-dimensional sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits hold values other than 0 and 1")
    return bits.astype(np.int8)


def find_delay(t, v, bits, ui, t_first, settle_bits=0, max_delay_ui=20):
    """Channel delay that best aligns v with the NRZ of bits, in seconds.

    The NRZ of the sent bits is slid over 0 to max_delay_ui in steps of
    ui/50, and the peak of its correlation with v is refined by a parabola.
    """
    t, v = _check_waveform(t, v)
    bits = _check_bits(bits)
    step = ui / PHASE_STEPS
    lags = int(round(max_delay_ui * PHASE_STEPS))

    # reference bits that fit the record at every lag
    last = min(bits.size, int(np.floor((t[-1] - t_first) / ui - max_delay_ui - 1e-9)))
    if t_first < t[0] or last - settle_bits < MIN_EYE_BITS:
        raise ValueError(
            f"record {t[0]:.4g} to {t[-1]:.4g} s holds too few bits past settling "
            f"for a delay search over {max_delay_ui} UI")
    reference = np.repeat(2.0 * bits[settle_bits:last] - 1.0, PHASE_STEPS)
    reference -= reference.mean()

    start = settle_bits * PHASE_STEPS
    grid = t_first + step * (start + 0.5 + np.arange(reference.size + lags))
    uniform = np.interp(grid, t, v)
    correlation = np.correlate(uniform, reference, mode="valid")

    peak = int(np.argmax(correlation))
    offset = 0.0
    if 0 < peak < lags:
        left, centre, right = correlation[peak - 1:peak + 2]
        curvature = left - 2 * centre + right
        if curvature < 0:
            offset = float(np.clip(0.5 * (left - right) / curvature, -0.5, 0.5))
    return (peak + offset) * step


def _open_region(heights):
    """Edges of the open run around the best index, in steps, or None if closed."""
    steps = heights.size
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return None
    if np.all(heights > 0):
        return best - steps / 2, best + steps / 2

    right = best
    while heights[(right + 1) % steps] > 0:
        right += 1
    after = heights[(right + 1) % steps]
    right_edge = right + heights[right % steps] / (heights[right % steps] - after)

    left = best
    while heights[(left - 1) % steps] > 0:
        left -= 1
    before = heights[(left - 1) % steps]
    left_edge = left - heights[left % steps] / (heights[left % steps] - before)
    return left_edge, right_edge


def eye(t, v, bits, ui, t_first, settle_bits=0, max_delay_ui=20):
    """Eye of v at the sent bits, with a one positive.

    Bit k leaves the transmitter at t_first + k*ui. After the channel delay
    is found, v is sampled at t_first + delay + k*ui + phase for every bit
    past settle_bits, on a grid of ui/50 over one UI; the height at a phase is
    the lowest one less the highest zero. The width is the run of phases with
    positive height around the best phase, in UI, with its ends interpolated;
    the run may wrap across the UI. height is in the units of v and is
    negative for a closed eye, whose width is 0. phase (best height), centre
    (middle of the open run) and delay are in seconds.
    """
    t, v = _check_waveform(t, v)
    bits = _check_bits(bits)
    if not ui > 0:
        raise ValueError(f"unit interval must be positive, not {ui!r}")
    if int(settle_bits) != settle_bits or settle_bits < 0:
        raise ValueError(f"settle_bits must be a non-negative integer, not {settle_bits!r}")
    settle_bits = int(settle_bits)
    delay = find_delay(t, v, bits, ui, t_first, settle_bits, max_delay_ui)

    # bits whose whole UI lies in the record
    last = min(bits.size, int(np.floor((t[-1] - t_first - delay) / ui - 1e-9)))
    used = np.arange(settle_bits, last)
    ones = used[bits[used] == 1]
    zeros = used[bits[used] == 0]
    if used.size < MIN_EYE_BITS or ones.size == 0 or zeros.size == 0:
        raise ValueError(f"{used.size} bits past settling, {ones.size} ones and {zeros.size} zeros: no eye")

    phases = ui * np.arange(PHASE_STEPS) / PHASE_STEPS
    base = t_first + delay + phases[:, None]
    lowest_one = np.interp(base + ones * ui, t, v).min(axis=1)
    highest_zero = np.interp(base + zeros * ui, t, v).max(axis=1)
    heights = lowest_one - highest_zero

    best = int(np.argmax(heights))
    region = _open_region(heights)
    if region is None:
        width, centre = 0.0, phases[best]
    else:
        left, right = region
        width = (right - left) / PHASE_STEPS
        centre = (0.5 * (left + right) % PHASE_STEPS) * ui / PHASE_STEPS
    return Eye(float(heights[best]), float(width), float(phases[best]), float(centre), float(delay))
