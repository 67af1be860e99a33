import numpy as np

CODES = np.arange(-63, 64)


def compose(codes, trips, resolved=None):
    """Trip-point shift (V) of every signed code -63 to 63 against code 0.

    The shift is interpolated in straight lines between the codes that were measured and
    resolved, each side of code 0 on its own, and held at the slope of the last two measured
    codes beyond the outermost one. The bits of the trim bank do not add: at typ code -63 moves
    the trip point by about 115 mV where the sum of its bits gives 179 mV, so a curve composed
    from single bits is wrong by tens of millivolts at the large codes. Returns the shifts and,
    for every measured code, what the sum of its bits would have given less its own value, as a
    record of how far the bank is from binary.
    """
    codes = np.asarray(codes, dtype=int)
    trips = np.asarray(trips, dtype=float)
    resolved = np.ones(codes.size, dtype=bool) if resolved is None else np.asarray(resolved, dtype=bool)
    if codes.size != trips.size or codes.size != resolved.size:
        raise ValueError("codes, trip points and their flags differ in length")
    if len(set(codes.tolist())) != codes.size:
        raise ValueError("a code was measured twice")
    if not np.all(np.isfinite(trips[resolved])):
        raise ValueError("a resolved trip point is not finite")
    measured = {int(c): float(t) for c, t, ok in zip(codes, trips, resolved) if ok}
    if 0 not in measured:
        raise ValueError("code 0 was not measured")

    shifts = np.zeros(CODES.size)
    for sign in (-1, 1):
        known = sorted((abs(code), value - measured[0]) for code, value in measured.items()
                       if code * sign > 0)
        if len(known) < 2:
            raise ValueError(f"fewer than two resolved codes on the {'positive' if sign > 0 else 'negative'} side")
        magnitudes = np.array([0] + [m for m, _ in known], dtype=float)
        values = np.array([0.0] + [v for _, v in known])
        side = CODES * sign > 0
        wanted = np.abs(CODES[side]).astype(float)
        curve = np.interp(wanted, magnitudes, values)
        beyond = wanted > magnitudes[-1]
        slope = (values[-1] - values[-2]) / (magnitudes[-1] - magnitudes[-2])
        curve[beyond] = values[-1] + slope * (wanted[beyond] - magnitudes[-1])
        shifts[side] = curve

    errors = {}
    bits = {sign * 2 ** bit: measured.get(sign * 2 ** bit) for sign in (-1, 1) for bit in range(6)}
    for code, value in measured.items():
        sign = 1 if code > 0 else -1
        parts = [bits[sign * 2 ** bit] for bit in range(6) if abs(code) >> bit & 1]
        if code == 0 or abs(code) in (1, 2, 4, 8, 16, 32) or any(part is None for part in parts):
            continue
        errors[code] = sum(part - measured[0] for part in parts) - (value - measured[0])
    return shifts, errors


def trim_figures(shifts_mv):
    """Range either side of code 0 and the smaller of the two (mV, as magnitudes), largest step
    and count of steps the wrong way."""
    shifts_mv = np.asarray(shifts_mv, dtype=float)
    if shifts_mv.shape != CODES.shape or not np.all(np.isfinite(shifts_mv)):
        raise ValueError(f"a trim curve has {CODES.size} finite values, not {shifts_mv.shape}")
    steps = np.diff(shifts_mv)
    positive, negative = abs(float(shifts_mv[-1])), abs(float(shifts_mv[0]))
    return {"range_pos_mv": positive, "range_neg_mv": negative, "range_mv": min(positive, negative),
            "step_mv": float(np.max(np.abs(steps))), "reversals": int(np.count_nonzero(steps >= 0))}


def measured_curve(codes, trips, unresolved):
    """Composed curve (V), bit sums less the measured shifts, and the curve's figures, from the
    trim deck's codes, trip points and unresolved flags.

    A code that gave one answer over the whole window is left out of the curve and counted in
    unresolved_codes.
    """
    unresolved = np.asarray(unresolved)
    if unresolved.dtype != bool or unresolved.shape != np.shape(codes):
        raise ValueError("the unresolved flags must be one boolean a code")
    shifts, errors = compose(codes, trips, ~unresolved)
    figures = trim_figures(shifts * 1e3)
    figures["unresolved_codes"] = int(np.count_nonzero(unresolved))
    return shifts, errors, figures
