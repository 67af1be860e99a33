"""The model's trim curve alone: the slicer's trip point at every signed code, as the link model gets it."""

import sys

from model import benches, trim
from tramline.spice import Corner, SimulationError


def main():
    corner = Corner.from_environment()
    corner.workdir.mkdir(parents=True, exist_ok=True)
    codes, trips, unresolved = benches.trip_points(corner, benches.BIT_CODES + benches.CHECK_CODES)
    _, errors, figures = trim.measured_curve(codes, trips, unresolved)
    print(f"unresolved_codes = {figures['unresolved_codes']}")
    if figures["unresolved_codes"]:
        print(f"# codes whose slicer gave one answer over the whole window: {codes[unresolved].tolist()}")
    for name in ("range_pos_mv", "range_neg_mv", "step_mv"):
        print(f"{name} = {figures[name]:.3f}")
    print(f"reversals = {figures['reversals']}")
    print(f"range_mv = {figures['range_mv']:.3f}")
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
