"""The model's trim curve alone: the slicer's trip point at every signed code, as the link model gets it."""

import sys

import numpy as np

from model import benches, trim
from tramline.spice import Corner, SimulationError


def trim_figures(shifts_mv):
    """Range either side of code 0 (mV, as magnitudes), largest step and count of steps the wrong way."""
    shifts_mv = np.asarray(shifts_mv, dtype=float)
    if shifts_mv.shape != trim.CODES.shape or not np.all(np.isfinite(shifts_mv)):
        raise ValueError(f"a trim curve has {trim.CODES.size} finite values, not {shifts_mv.shape}")
    steps = np.diff(shifts_mv)
    return {"range_pos_mv": abs(float(shifts_mv[-1])), "range_neg_mv": abs(float(shifts_mv[0])),
            "step_mv": float(np.max(np.abs(steps))), "reversals": int(np.count_nonzero(steps >= 0))}


def main():
    corner = Corner.from_environment()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    codes, trips, unresolved = benches.trip_points(corner, benches.BIT_CODES + benches.CHECK_CODES)
    # a code that gave one answer over the whole window is left out of the curve and counted
    print(f"unresolved_codes = {int(np.count_nonzero(unresolved))}")
    if np.any(unresolved):
        print(f"# codes whose slicer gave one answer over the whole window: {codes[unresolved].tolist()}")
    shifts, errors = trim.compose(codes, trips, ~unresolved)
    figures = trim_figures(shifts * 1e3)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"range_mv = {min(figures['range_pos_mv'], figures['range_neg_mv']):.3f}")
    print("# sum of the bits less the measured shift: " + ", ".join(f"{code:+d} {error * 1e3:.2f} mV"
                                                         for code, error in sorted(errors.items())))
    print(f"# ngspice CPU s {benches.CPU['seconds']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
