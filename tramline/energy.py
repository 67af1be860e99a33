import numpy as np

KINDS = ("data", "clock")

# a supply may absorb this share of its gross power on average before it is refused
REVERSE_TOLERANCE = 1e-3


def _window_mean(t, y, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, y)], y[inside], [np.interp(t_stop, t, y)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / (t_stop - t_start)


def energy_per_bit(t, supplies, t_start, t_stop, bit_rate, clock_share=1 / 16):
    """Energy per bit in pJ from the supplies' mean power over t_start to t_stop.

    Each supply is (voltage, current, kind) with kind 'data' or 'clock'. The
    current is i(Vsupply) exactly as ngspice writes it: positive from the
    source's + node through the source to its - node, so it is negative while
    the source delivers power, and the power taken by the circuit is
    -voltage * current. A supply that absorbs power on average (a current of
    the other sign) is refused. The result is (data power + clock_share *
    clock power) / bit_rate.
    """
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError("time must be one-dimensional with at least two points")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise ValueError("time must be finite and strictly increasing")
    if not (np.isfinite(t_start) and np.isfinite(t_stop) and t_start < t_stop):
        raise ValueError(f"empty window {t_start!r} to {t_stop!r}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start:.4g} to {t_stop:.4g} s leaves the record {t[0]:.4g} to {t[-1]:.4g} s")
    if not bit_rate > 0:
        raise ValueError(f"bit rate must be positive, not {bit_rate!r}")
    if not 0 <= clock_share <= 1:
        raise ValueError(f"clock share must be 0 to 1, not {clock_share!r}")
    supplies = list(supplies)
    if not any(len(supply) == 3 and supply[2] == "data" for supply in supplies):
        raise ValueError("no data supply")

    power = {kind: 0.0 for kind in KINDS}
    for index, (voltage, current, kind) in enumerate(supplies):
        if kind not in KINDS:
            raise ValueError(f"supply {index}: kind {kind!r} is not 'data' or 'clock'")
        if not (np.isfinite(voltage) and voltage > 0):
            raise ValueError(f"supply {index}: voltage {voltage!r} is not positive")
        current = np.asarray(current, dtype=float)
        if current.shape != t.shape:
            raise ValueError(f"supply {index}: {current.shape} current samples against {t.shape} times")
        if not np.all(np.isfinite(current)):
            raise ValueError(f"supply {index}: current holds NaN or infinite values")

        delivered = -voltage * current
        mean = _window_mean(t, delivered, t_start, t_stop)
        gross = _window_mean(t, np.abs(delivered), t_start, t_stop)
        if mean < -REVERSE_TOLERANCE * gross:
            raise ValueError(
                f"supply {index} ({kind}) absorbs {-mean:.4g} W on average; pass i(V) with "
                f"ngspice's sign, negative while the source delivers")
        power[kind] += mean

    return (power["data"] + clock_share * power["clock"]) / bit_rate * 1e12
