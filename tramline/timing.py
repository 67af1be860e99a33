import numpy as np


def crossings(time, value, level, direction=+1):
    """Times where value crosses level upward (+1), downward (-1) or either way (0), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.size < 2 or time.size != value.size:
        raise ValueError("crossings need two or more samples of equal length")
    if not np.all(np.isfinite(value)):
        raise ValueError("waveform holds NaN or inf")
    below = value[:-1] < 0
    above_next = value[1:] >= 0
    rising = below & above_next
    falling = (~below) & (~above_next)
    if direction > 0:
        index = np.nonzero(rising)[0]
    elif direction < 0:
        index = np.nonzero(falling)[0]
    else:
        index = np.nonzero(rising | falling)[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def sample(time, value, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("sampling instant outside the simulated time")
    return np.interp(instants, time, value)


def decision_offset(time, signal, edges, decisions, search=(-150e-12, 350e-12), step=1e-12):
    """Offset after each clock edge at which the signal's sign agrees with every decision.

    signal is positive for a one; decisions are the slicer's outputs for each edge.  Returns
    the centre of the widest band of offsets with the fewest disagreements, the band's width
    and that count of disagreements.
    """
    edges = np.asarray(edges, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if edges.size == 0 or edges.size != decisions.size:
        raise ValueError("decision_offset needs one decision for each edge")
    offsets = np.arange(search[0], search[1] + step / 2, step)
    keep = (edges + offsets[0] >= time[0]) & (edges + offsets[-1] <= time[-1])
    edges, decisions = edges[keep], decisions[keep]
    if edges.size == 0:
        raise ValueError("no clock edge lies inside the simulated time")
    mismatches = np.empty(offsets.size, dtype=int)
    for index, offset in enumerate(offsets):
        seen = np.interp(edges + offset, time, signal) > 0
        mismatches[index] = int(np.count_nonzero(seen != (decisions > 0)))
    best = mismatches.min()
    good = mismatches == best
    bands = np.split(np.arange(offsets.size), np.nonzero(np.diff(good.astype(int)))[0] + 1)
    bands = [band for band in bands if good[band[0]]]
    widest = max(bands, key=len)
    centre = 0.5 * (offsets[widest[0]] + offsets[widest[-1]])
    width = offsets[widest[-1]] - offsets[widest[0]]
    return centre, width, int(best)


def wrap(phase, period):
    """Phase folded into [-period/2, period/2)."""
    return (np.asarray(phase) + period / 2) % period - period / 2


def circular_mean(phases, period):
    """Mean of phases that wrap at period, in [-period/2, period/2); a plain mean fails near the wrap."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ValueError("circular mean of an empty or non-finite set")
    vector = np.mean(np.exp(2j * np.pi * phases / period))
    if abs(vector) < 1e-6:
        raise ValueError("phases spread evenly over the period have no mean")
    return float(wrap(np.angle(vector) * period / (2 * np.pi), period))


def sampling_phase(edges, offsets, launch, centre, ui):
    """Sampling instants of both slicers against the data eye centre, folded into one UI.

    edges holds each slicer's clock edges from the run being judged and offsets each slicer's
    decision instant after its edge, from a run whose data transitions slide across the UI;
    offsets searched on the judged run itself would return the eye centre wherever the eye is
    open.  Returns the circular mean of both slicers and the mean of each.
    """
    if set(edges) != set(offsets) or not edges:
        raise ValueError("edges and decision offsets must name the same slicers")
    phases, sides = [], {}
    for side in sorted(edges):
        points = np.asarray(edges[side], dtype=float) + float(offsets[side])
        if points.size == 0:
            raise ValueError(f"no clock edge for the {side} slicer")
        phase = points - launch - centre
        sides[side] = circular_mean(phase, ui)
        phases.append(phase)
    return circular_mean(np.concatenate(phases), ui), sides
