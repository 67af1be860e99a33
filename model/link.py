"""Link model of the sixteen bits for the logic's cocotb bench."""

import json
import math
from pathlib import Path

import numpy as np

BITS = 16
CODES = 127
WALKED_CODES = 256
FINE_CODES = 16
EDGES_PER_WORD = 4

FIELDS = {
    "corner": str,
    "source": str,
    "ui_ps": float,
    "pulse_step_ps": float,
    "pulse_mv": list,
    "neighbour_mv": list,
    "zero_mv": float,
    "tx_offset_mv": float,
    "idle_mv": float,
    "trim_mv": list,
    "offset_sigma_mv": float,
    "delay_ps": list,
    "fine_ps": list,
    "decision_ps": dict,
    "duty_ps": float,
    "skew_ps": list,
    "word_latency_bits": dict,
    "noise_mv_rms": float,
    "jitter_ps_rms": float,
}


class ParameterError(ValueError):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite: {value!r}")
    return float(value)


def _numbers(values, name, length=None):
    if not isinstance(values, list) or not values:
        raise ParameterError(f"{name} must be a non-empty list")
    if length is not None and len(values) != length:
        raise ParameterError(f"{name} must hold {length} values, not {len(values)}")
    return np.array([_number(v, f"{name}[{i}]") for i, v in enumerate(values)])


def _integer(value, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} must be an integer, not {value!r}")
    return value


class LinkParameters:
    """One corner's parameters, read strictly: a missing, unknown or garbled field fails."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ParameterError("link parameters must be a JSON object")
        missing = sorted(set(FIELDS) - set(data))
        unknown = sorted(set(data) - set(FIELDS))
        if missing:
            raise ParameterError(f"missing fields: {', '.join(missing)}")
        if unknown:
            raise ParameterError(f"unknown fields: {', '.join(unknown)}")
        for name in ("corner", "source"):
            if not isinstance(data[name], str) or not data[name]:
                raise ParameterError(f"{name} must be a non-empty string")
        self.corner = data["corner"]
        self.source = data["source"]

        for name in ("ui_ps", "pulse_step_ps", "zero_mv", "tx_offset_mv", "idle_mv",
                     "offset_sigma_mv", "duty_ps", "noise_mv_rms", "jitter_ps_rms"):
            setattr(self, name, _number(data[name], name))
        for name in ("ui_ps", "pulse_step_ps"):
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} must be positive")
        for name in ("offset_sigma_mv", "noise_mv_rms", "jitter_ps_rms"):
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} must not be negative")

        self.pulse_mv = _numbers(data["pulse_mv"], "pulse_mv")
        self.neighbour_mv = _numbers(data["neighbour_mv"], "neighbour_mv")
        self.trim_mv = _numbers(data["trim_mv"], "trim_mv", CODES)
        # a positive code lowers the trip point, so the shift falls as the code rises
        if not self.trim_mv[0] > self.trim_mv[-1]:
            raise ParameterError("trim_mv must fall from code -63 to code 63")
        self.delay_ps = _numbers(data["delay_ps"], "delay_ps", WALKED_CODES)
        self.fine_ps = _numbers(data["fine_ps"], "fine_ps", FINE_CODES)
        self.skew_ps = _numbers(data["skew_ps"], "skew_ps", BITS)

        decision = data["decision_ps"]
        if not isinstance(decision, dict) or set(decision) != {"even", "odd"}:
            raise ParameterError("decision_ps must hold exactly 'even' and 'odd'")
        self.decision_ps = np.array([_number(decision["even"], "decision_ps.even"),
                                     _number(decision["odd"], "decision_ps.odd")])

        latency = data["word_latency_bits"]
        if not isinstance(latency, dict) or set(latency) != {"base", "by_fine"}:
            raise ParameterError("word_latency_bits must hold exactly 'base' and 'by_fine'")
        self.latency_base = _integer(latency["base"], "word_latency_bits.base")
        by_fine = latency["by_fine"]
        if not isinstance(by_fine, list) or len(by_fine) != FINE_CODES:
            raise ParameterError(f"word_latency_bits.by_fine must hold {FINE_CODES} integers")
        self.latency_by_fine = np.array([_integer(v, f"word_latency_bits.by_fine[{i}]")
                                         for i, v in enumerate(by_fine)])
        if self.latency_base < 0 or (self.latency_base + self.latency_by_fine < 0).any():
            raise ParameterError("word latency must not be negative")

    @classmethod
    def from_file(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not JSON ({error})") from None
        return cls(data)

    def trip_shift(self, code):
        return self.trim_mv[np.asarray(code) + 63]

    def clock_delay(self, coarse, fine):
        """Clock edge after the clock driver's input edge, walked delay plus each bit's fine code."""
        coarse = int(coarse)
        fine = np.asarray(fine)
        walked = self.delay_ps[np.minimum(8 * coarse + np.minimum(fine, 7), WALKED_CODES - 1)]
        deskew = self.delay_ps[8 * coarse] + self.fine_ps[fine] - self.fine_ps[0]
        return np.where(fine < 8, walked, deskew)


class LinkModel:
    """Slicer decisions of every bit, grouped into deserialiser words.

    Bit n of a lane leaves the driver at n UI. Edge j of the forwarded clock leaves with
    bit 2j, the even slicer samples on its rising edge and the odd slicer on its falling
    edge. Word w of a slicer holds its decisions at edges 4w - latency to 4w - latency + 3.
    """

    def __init__(self, parameters, offsets_mv=None, seed=1, bits=BITS, extra_delay_ps=0.0,
                 pulse_scale=1.0, zero_shift_mv=0.0):
        self.parameters = parameters
        self.bits = bits
        self.rng = np.random.default_rng(seed)
        if offsets_mv is None:
            offsets_mv = self.rng.normal(0.0, parameters.offset_sigma_mv, (bits, 2))
        self.offsets_mv = np.asarray(offsets_mv, dtype=float).reshape(bits, 2)
        self.extra_delay_ps = float(extra_delay_ps)
        self.pulse_scale = float(pulse_scale)
        self.zero_shift_mv = float(zero_shift_mv)

        ui = parameters.ui_ps
        step = parameters.pulse_step_ps
        self.pulse_time = np.arange(len(parameters.pulse_mv)) * step
        self.neighbour_time = np.arange(len(parameters.neighbour_mv)) * step
        self.pulse_slope = np.gradient(parameters.pulse_mv, step)
        self.neighbour_slope = np.gradient(parameters.neighbour_mv, step)
        span = max(self.pulse_time[-1], self.neighbour_time[-1]) + step
        self.cursors = int(math.ceil(span / ui)) + 1
        self.peak_ps = self.pulse_time[int(np.argmax(parameters.pulse_mv))]
        self.set_codes(np.zeros((bits, 2), dtype=int), 0, np.zeros(bits, dtype=int))

    def set_codes(self, trims, coarse, fine):
        trims = np.asarray(trims, dtype=int).reshape(self.bits, 2)
        fine = np.asarray(fine, dtype=int).reshape(self.bits)
        if (np.abs(trims) > 63).any() or not 0 <= coarse < 32 or (fine < 0).any() or (fine > 15).any():
            raise ValueError("code out of range")
        self.trims = trims
        self.coarse = int(coarse)
        self.fine = fine
        p = self.parameters
        ui = p.ui_ps
        delay = p.clock_delay(self.coarse, fine) + p.skew_ps[: self.bits] + self.extra_delay_ps
        # sample instant of each bit and slicer within a clock period
        self.sample_ps = np.stack([delay + p.decision_ps[0], delay + ui + p.duty_ps + p.decision_ps[1]], axis=1)
        self.latency = p.latency_base + p.latency_by_fine[fine]
        self.trip_mv = self.offsets_mv + p.trip_shift(trims)

        # word 0; word w samples 8w UI later and 8w bits further on, at the same cursors
        edge = -self.latency[:, None] + np.arange(EDGES_PER_WORD)[None, :]
        self.time0 = 2 * ui * edge[:, None, :] + self.sample_ps[:, :, None]
        first = np.floor((self.time0 - self.cursors * ui) / ui).astype(int) + 1
        self.slots0 = first[..., None] + np.arange(self.cursors + 1)
        since = self.time0[..., None] - self.slots0 * ui
        scale = self.pulse_scale
        self.pulse = scale * np.interp(since, self.pulse_time, p.pulse_mv, left=0.0, right=0.0)
        self.pulse_rate = scale * np.interp(since, self.pulse_time, self.pulse_slope, left=0.0, right=0.0)
        self.neighbour = scale * np.interp(since, self.neighbour_time, p.neighbour_mv, left=0.0, right=0.0)
        self.neighbour_rate = scale * np.interp(since, self.neighbour_time, self.neighbour_slope, left=0.0, right=0.0)
        self.main0 = np.rint((self.time0 - self.peak_ps) / ui).astype(int)
        # victim and both neighbours gathered at once
        lanes = np.arange(self.bits)[:, None, None, None]
        self.sources = np.stack([lanes + 0 * self.slots0, lanes - 1 + 0 * self.slots0, lanes + 1 + 0 * self.slots0])
        present = (self.sources >= 0) & (self.sources < self.bits)
        self.sources = np.clip(self.sources, 0, self.bits - 1)
        self.weights = np.stack([self.pulse, self.neighbour, self.neighbour]) * present
        self.rates = np.stack([self.pulse_rate, self.neighbour_rate, self.neighbour_rate]) * present
        self.flat_capacity = None

    def last_bit_needed(self, word):
        return int(self.slots0.max()) + 2 * EDGES_PER_WORD * word

    def word(self, word, bits, driven, available=None):
        """Deserialiser words q_even[4], q_odd[4] of every bit for word index `word`.

        bits and driven are (lanes, n) arrays of the transmitted stream and of the driver's
        enable for each bit slot, of which the first `available` are sent; slots before the
        stream are zeros, driven. Jitter enters through each cursor's slope.
        """
        p = self.parameters
        available = bits.shape[1] if available is None else available
        if self.last_bit_needed(word) >= available:
            raise IndexError(f"word {word} needs bit {self.last_bit_needed(word)} of {available}")

        shift = 2 * EDGES_PER_WORD * word
        capacity = bits.shape[1]
        if self.flat_capacity != capacity:
            self.flat_index = self.sources * capacity + self.slots0
            self.flat_capacity = capacity
        flat = bits.reshape(-1)
        if self.slots0.min() + shift >= 0:
            sent = flat.take(self.flat_index + shift)
        else:
            valid = self.slots0 + shift >= 0
            sent = np.where(valid, flat.take(np.where(valid, self.flat_index + shift, 0)), 0)
        level = p.zero_mv + self.zero_shift_mv + (sent * self.weights).sum(axis=(0, -1))
        if p.jitter_ps_rms > 0:
            jitter = self.rng.normal(0.0, p.jitter_ps_rms, self.time0.shape)
            level = level + (sent * self.rates).sum(axis=(0, -1)) * jitter

        lanes = np.arange(self.bits)[:, None, None]
        main = self.main0 + shift
        inside = (main >= 0) & (main < available)
        idle = ~driven[lanes, np.clip(main, 0, available - 1)] & inside
        level = np.where(idle, p.idle_mv, level)
        if p.noise_mv_rms > 0:
            level = level + self.rng.normal(0.0, p.noise_mv_rms, level.shape)
        return (level > self.trip_mv[:, :, None]).astype(np.uint8)


def load(path, **options):
    return LinkModel(LinkParameters.from_file(path), **options)
