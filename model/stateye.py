from dataclasses import dataclass, field

import numpy as np
from scipy.special import erfc

from tramline.eye import PHASE_STEPS, _open_region

UI = 500e-12
TARGET = 1e-12
VOLTAGE_BIN = 0.1e-3


@dataclass
class Pulses:
    """Pulse responses at the slicer input (V, positive for a one) on a grid of step seconds.

    Sample 0 is the transmit driver's input edge of the pulsed bit. neighbours holds the victim's
    response to a one-bit pulse on each neighbour.
    """
    step: float
    victim: np.ndarray
    neighbours: list = field(default_factory=list)
    ui: float = UI

    def __post_init__(self):
        self.victim = np.asarray(self.victim, dtype=float)
        self.neighbours = [np.asarray(n, dtype=float) for n in self.neighbours]
        if not self.step > 0 or not self.ui > 0:
            raise ValueError("pulse step and UI must be positive")
        for pulse in [self.victim, *self.neighbours]:
            if pulse.ndim != 1 or pulse.size * self.step < 2 * self.ui:
                raise ValueError("a pulse response must span at least two UI")
            if not np.all(np.isfinite(pulse)):
                raise ValueError("a pulse response holds NaN or infinite values")
        if np.max(self.victim) <= 0:
            raise ValueError("the victim's pulse never rises above its zero level")

    @property
    def peak_time(self):
        """Middle of the span where the victim's pulse stands above half its peak."""
        above = np.nonzero(self.victim >= 0.5 * np.max(self.victim))[0]
        return float(0.5 * (above[0] + above[-1]) * self.step)


def samples(pulse, step, instant, ui):
    """The pulse at instant + k*ui for k = 0 and every other k inside the record (k may be negative).

    The pulse is zero before its record starts.
    """
    span = (pulse.size - 1) * step
    first = min(0, -int(np.floor(instant / ui)))
    last = max(0, int(np.floor((span - instant) / ui)))
    ks = np.arange(first, last + 1)
    times = instant + ks * ui
    return ks, np.interp(times, np.arange(pulse.size) * step, pulse, left=0.0, right=0.0)


def cursor_and_isi(pulses, instant):
    """Main cursor of the victim at instant, its ISI taps, and the crosstalk taps of every neighbour."""
    ks, victim = samples(pulses.victim, pulses.step, instant, pulses.ui)
    cursor = float(victim[ks == 0][0])
    isi = victim[ks != 0]
    crosstalk = [samples(n, pulses.step, instant, pulses.ui)[1] for n in pulses.neighbours]
    return cursor, isi, crosstalk


def worst_levels(pulses, instant):
    """Lowest one and highest zero over every pattern of the victim and its neighbours, above the zero level."""
    cursor, isi, crosstalk = cursor_and_isi(pulses, instant)
    taps = np.concatenate([isi, *crosstalk])
    lowest_one = cursor + np.sum(np.minimum(taps, 0))
    highest_zero = np.sum(np.maximum(taps, 0))
    return lowest_one, highest_zero


@dataclass
class Opening:
    height: float
    width: float
    centre: float
    level: float


def phases(pulses, steps=PHASE_STEPS):
    """Sampling instants over one UI, centred on the victim's peak."""
    return pulses.peak_time + pulses.ui * (np.arange(steps) / steps - 0.5)


def peak_distortion(pulses, steps=PHASE_STEPS):
    """Eye over every bit pattern, measured as tramline.eye measures the transistor eye.

    The height at an instant is the lowest one less the highest zero; the width is the run of instants
    with positive height around the best one. centre is the middle of that run (s from the driver's
    input edge) and level the middle of the eye there, above the steady zero level.
    """
    instants = phases(pulses, steps)
    levels = np.array([worst_levels(pulses, t) for t in instants])
    heights = levels[:, 0] - levels[:, 1]
    best = int(np.argmax(heights))
    region = _open_region(heights)
    if region is None:
        return Opening(float(heights[best]), 0.0, float(instants[best]), float(np.mean(levels[best])))
    left, right = region
    centre_step = 0.5 * (left + right)
    centre = instants[0] + centre_step * pulses.ui / steps
    at_centre = worst_levels(pulses, centre)
    return Opening(float(heights[best]), float((right - left) / steps), float(centre), float(np.mean(at_centre)))


def pattern_density(pulses, instant, bin_width=VOLTAGE_BIN):
    """Probability of each level of the ISI and crosstalk sum, every bit a one with probability 1/2.

    Returns the bin centres (V, above the zero level, cursor excluded) and the probabilities, built by
    one two-point convolution a tap.
    """
    cursor, isi, crosstalk = cursor_and_isi(pulses, instant)
    taps = np.concatenate([isi, *crosstalk])
    low = np.sum(np.minimum(taps, 0))
    high = np.sum(np.maximum(taps, 0))
    count = int(np.ceil((high - low) / bin_width)) + 1
    density = np.zeros(count)
    density[0] = 1.0
    for tap in taps:
        shift = int(round(abs(tap) / bin_width))
        if shift == 0:
            continue
        moved = np.zeros(count)
        moved[shift:] = density[:count - shift]
        density = 0.5 * (density + moved)
    # bins run upward from the lowest sum, with negative taps counted from it
    levels = low + np.arange(count) * bin_width
    return cursor, levels, density


def q_tail(x):
    return 0.5 * erfc(x / np.sqrt(2))


def error_rate(pulses, instant, threshold, noise):
    """Bit error rate at one instant and threshold (V above the zero level) with Gaussian noise (V rms)."""
    cursor, levels, density = pattern_density(pulses, instant)
    if noise > 0:
        ones_low = np.sum(density * q_tail((cursor + levels - threshold) / noise))
        zeros_high = np.sum(density * q_tail((threshold - levels) / noise))
    else:
        ones_low = np.sum(density[cursor + levels <= threshold])
        zeros_high = np.sum(density[levels >= threshold])
    return 0.5 * (ones_low + zeros_high)


def jitter_weights(sigma, duty, step, spread=7.5):
    """Offsets (s) and weights of Gaussian jitter of sigma convolved with a dual Dirac of duty."""
    if sigma < 0 or duty < 0 or step <= 0:
        raise ValueError("jitter and duty error must not be negative")
    if sigma == 0:
        offsets = np.array([0.0])
        weights = np.array([1.0])
    else:
        reach = int(np.ceil(spread * sigma / step))
        offsets = np.arange(-reach, reach + 1) * step
        weights = np.exp(-0.5 * (offsets / sigma) ** 2)
        weights /= weights.sum()
    offsets = np.concatenate([offsets - duty / 2, offsets + duty / 2])
    return offsets, np.concatenate([weights, weights]) / 2


def bathtub(pulses, threshold, noise, jitter, duty, step=1e-12, span_ui=1.5):
    """Error rate against the sampling instant over span_ui around the victim's peak.

    Returns the instants (s) and the rate after the noise convolution at each instant and the jitter
    convolution over instants.
    """
    offsets, weights = jitter_weights(jitter, duty, step)
    reach = np.max(np.abs(offsets))
    count = int(round(span_ui * pulses.ui / step))
    instants = pulses.peak_time + (np.arange(count) - count // 2) * step
    grid = np.arange(instants[0] - reach - step, instants[-1] + reach + 1.5 * step, step)
    raw = np.array([error_rate(pulses, t, threshold, noise) for t in grid])
    rates = np.zeros(count)
    for offset, weight in zip(offsets, weights):
        rates += weight * np.interp(instants + offset, grid, raw)
    return instants, rates


def opening_at(instants, rates, target=TARGET):
    """Edges (s) of the run of instants around the best one where the rate is below target, or None.

    The edges are interpolated on the logarithm of the rate.
    """
    instants = np.asarray(instants, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if instants.size != rates.size or instants.size < 3 or np.any(np.diff(instants) <= 0):
        raise ValueError("a bathtub needs three or more increasing instants, one rate each")
    if np.any(rates < 0) or not np.all(np.isfinite(rates)):
        raise ValueError("error rates must be finite and not negative")
    best = int(np.argmin(rates))
    if rates[best] >= target:
        return None
    logs = np.log10(np.maximum(rates, 1e-300))
    goal = np.log10(target)
    left = best
    while left > 0 and rates[left - 1] < target:
        left -= 1
    right = best
    while right < rates.size - 1 and rates[right + 1] < target:
        right += 1
    if left == 0 or right == rates.size - 1:
        raise ValueError("the bathtub stays below the target rate at the end of its range")
    left_edge = np.interp(goal, [logs[left], logs[left - 1]], [instants[left], instants[left - 1]])
    right_edge = np.interp(goal, [logs[right], logs[right + 1]], [instants[right], instants[right + 1]])
    return float(left_edge), float(right_edge)


def bit_margins(edges, centre, sampling_offsets, ui=UI):
    """Timing margin of each bit (UI): twice the distance from its sampling instant to the nearer edge.

    edges are the bathtub's edges at the target rate, centre the trained instant and sampling_offsets
    each bit's residual offset from it.
    """
    if edges is None:
        return np.zeros(len(sampling_offsets))
    left, right = edges
    points = centre + np.asarray(sampling_offsets, dtype=float)
    return np.maximum(0.0, 2 * np.minimum(points - left, right - points)) / ui


def deskew_residuals(skews, fine_step):
    """Each bit's skew left after deskew moves its own fine code by whole fine steps."""
    if not fine_step > 0:
        raise ValueError("the fine step must be positive")
    skews = np.asarray(skews, dtype=float)
    return skews - fine_step * np.round(skews / fine_step)


def noisy_cdf(levels, density, noise, bin_width=VOLTAGE_BIN):
    """Cumulative probability of the ISI sum plus Gaussian noise, on a grid widened by the noise."""
    reach = int(np.ceil(8 * noise / bin_width)) if noise > 0 else 0
    grid = levels[0] + (np.arange(levels.size + 2 * reach) - reach) * bin_width
    padded = np.concatenate([np.zeros(reach), density, np.zeros(reach)])
    if reach:
        kernel = np.exp(-0.5 * (np.arange(-reach, reach + 1) * bin_width / noise) ** 2)
        padded = np.convolve(padded, kernel / kernel.sum(), mode="same")
    return grid, np.cumsum(padded)


def contour(pulses, thresholds, noise, jitter, duty, steps=PHASE_STEPS):
    """Error rate over instants (one UI around the peak) and thresholds, for the statistical eye plot."""
    offsets, weights = jitter_weights(jitter, duty, pulses.ui / steps / 5)
    instants = phases(pulses, steps)
    thresholds = np.asarray(thresholds, dtype=float)
    result = np.zeros((thresholds.size, steps))
    for column, instant in enumerate(instants):
        for offset, weight in zip(offsets, weights):
            cursor, levels, density = pattern_density(pulses, instant + offset)
            grid, cdf = noisy_cdf(levels, density, noise)
            ones_low = np.interp(thresholds - cursor, grid, cdf, left=0.0, right=1.0)
            zeros_high = 1 - np.interp(thresholds, grid, cdf, left=0.0, right=1.0)
            result[:, column] += weight * 0.5 * (ones_low + zeros_high)
    return instants, result
