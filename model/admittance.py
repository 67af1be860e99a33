import numpy as np
from scipy.optimize import least_squares

BAND = (50e6, 4e9)
MIN_POINTS = 8
MIN_SPAN = 20.0
WORST_ERROR = 0.01
MAX_CORRELATION = 0.999
NAMES = ("c", "r", "l", "g_parallel")
TYPICAL = np.array([1e-15, 1.0, 1e-12, 1e-3])


class FitError(ValueError):
    pass


def pad_model(frequency, capacitance, resistance, inductance, g_parallel=0.0):
    """Pad capacitance beside the tia's input branch, a resistance in series with an inductance
    that a conductance g_parallel damps."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    branch = resistance + s * inductance / (1 + s * inductance * g_parallel)
    return s * capacitance + 1 / branch


def in_band(frequency, admittance, band=BAND):
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    keep = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    return frequency[keep], admittance[keep]


def _checked(frequency, admittance):
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape:
        raise FitError("frequency and admittance must be one row each of the same length")
    if frequency.size < MIN_POINTS:
        raise FitError(f"{frequency.size} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))):
        raise FitError("the admittance or its frequencies are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise FitError("the frequencies must be positive and rising")
    if np.any(admittance == 0):
        raise FitError("the admittance is zero at some frequency")
    if frequency[-1] / frequency[0] < MIN_SPAN:
        raise FitError(f"the band {frequency[0]:.3g} to {frequency[-1]:.3g} Hz spans less than "
                       f"{MIN_SPAN:g} to 1, where the pad and the tia's branch can trade off")
    return frequency, admittance


def _start(frequency, admittance):
    # Y = sC + (g + s m) / (1 + s n) gives Y = sC - s n Y - s^2 C n + g + s m, linear in C, n, Cn, g, m
    s = 2j * np.pi * frequency
    ones = np.ones_like(s)
    columns = np.column_stack([s, -s * admittance, -s ** 2, ones, s])
    weight = 1 / np.abs(admittance)
    matrix = columns * weight[:, None]
    matrix = np.vstack([matrix.real, matrix.imag])
    target = admittance * weight
    norms = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / norms, np.concatenate([target.real, target.imag]), rcond=None)
    capacitance, n, _, g, m = solution / norms
    if g <= 0:
        raise FitError("the admittance has no positive conductance at low frequency")
    resistance = 1 / g
    inductance = resistance * (n - m * resistance)
    g_parallel = m * resistance / inductance if inductance != 0 else 0.0
    return np.array([capacitance, resistance, inductance, max(g_parallel, 0.0)])


def fit_pad(frequency, admittance):
    """C (F), R (ohm), L (H) and g_parallel (S) of pad_model fitted to the admittance.

    Fails on a short, narrow, zero or non-finite sweep, a worst error above WORST_ERROR of |Y|,
    a C that the band can't tell from the branch, or a C, R or L that is not positive.
    """
    frequency, admittance = _checked(frequency, admittance)
    start = _start(frequency, admittance)
    scale = np.maximum(np.abs(start), TYPICAL)

    def error(x):
        relative = pad_model(frequency, *(x * scale)) / admittance - 1
        return np.concatenate([relative.real, relative.imag])

    result = least_squares(error, start / scale, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15)
    values = result.x * scale
    relative = np.abs(pad_model(frequency, *values) / admittance - 1)
    worst = float(np.max(relative))
    fit = {name: float(value) for name, value in zip(NAMES, values)}
    fit.update({"worst": worst, "band": [float(frequency[0]), float(frequency[-1])], "points": int(frequency.size)})
    described = (f"C {values[0] * 1e15:.1f} fF, R {values[1]:.2f} ohm, L {values[2] * 1e9:.3f} nH, "
                 f"g_parallel {values[3] * 1e3:.3f} mS")
    if worst > WORST_ERROR:
        raise FitError(f"the pad model misses the admittance by up to {100 * worst:.2f} % ({described})")

    try:
        covariance = np.linalg.inv(result.jac.T @ result.jac)
    except np.linalg.LinAlgError:
        raise FitError(f"the band does not determine the pad model ({described})") from None
    spread = np.sqrt(np.abs(np.diag(covariance)))
    correlation = float(np.max(np.abs(covariance[0, 1:] / (spread[0] * spread[1:]))))
    fit["correlation"] = correlation
    if not np.isfinite(correlation) or correlation > MAX_CORRELATION:
        raise FitError(f"C trades off against the tia's branch over this band (correlation {correlation:.5f})")
    for name, value in zip(("C", "R", "L"), values):
        if value <= 0:
            raise FitError(f"fitted {name} is {value:.4g}, not positive ({described})")
    # a branch with no damping fits to a g_parallel a rounding error below zero
    if values[3] * values[1] < -1e-6:
        raise FitError(f"fitted g_parallel is {values[3]:.4g}, negative ({described})")
    return fit
