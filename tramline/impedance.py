"""Largest input impedance of the front end over its termination band, from the ac deck's wrdata."""

import os
import sys
from pathlib import Path

import numpy as np

from tramline.wrdata import WrdataError, read_wrdata

BAND_HZ = (10e6, 1e9)
# a decade sweep lands on the band edges to within its printed digits
EDGE_TOLERANCE = 1e-6


class ImpedanceError(ValueError):
    pass


def largest_impedance(frequency, magnitude, band=BAND_HZ):
    """Largest |Z| at the sweep's points inside the band, edges included; the sweep must span it."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    low, high = band
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise ImpedanceError(f"frequency and impedance of shapes {frequency.shape} and {magnitude.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise ImpedanceError("non-finite frequency or impedance")
    if np.any(np.diff(frequency) <= 0):
        raise ImpedanceError("frequency does not rise")
    if np.any(magnitude < 0):
        raise ImpedanceError("negative impedance magnitude")
    if frequency[0] > low * (1 + EDGE_TOLERANCE) or frequency[-1] < high * (1 - EDGE_TOLERANCE):
        raise ImpedanceError(f"sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not span "
                             f"{low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    worst = int(np.argmax(np.where(inside, magnitude, -1.0)))
    return float(magnitude[worst]), float(frequency[worst])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        sweep = read_wrdata(folder / "frontend_zin.txt", ["zin"], scale="frequency")
        ohm, at = largest_impedance(sweep["frequency"], sweep["zin"])
    except (WrdataError, ImpedanceError) as error:
        print(f"impedance failed: {error}", file=sys.stderr)
        return 1
    print(f"rin_ohm = {ohm:.3f}")
    print(f"# largest at {at / 1e6:.1f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
