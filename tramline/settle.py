import numpy as np

CLOCK_PERIOD = 1e-9


def period_mean(time, value, end, period=CLOCK_PERIOD):
    """Mean of value over the clock period that ends at end, so the clock's ripple drops out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise ValueError("a period mean needs finite samples of equal length")
    start = end - period
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise ValueError(f"the period {start * 1e9:.3f} to {end * 1e9:.3f} ns lies outside the run")
    inside = (time > start) & (time < end)
    grid = np.concatenate([[start], time[inside], [end]])
    values = np.interp(grid, time, value)
    return float(np.trapezoid(values, grid) / period)


def change(time, value, start, end, period=CLOCK_PERIOD):
    """Change of value's period mean from the first period after start to the last before end."""
    if end - start < 2 * period:
        raise ValueError("the span must hold two clock periods")
    return period_mean(time, value, end, period) - period_mean(time, value, start + period, period)


def drift_at_end(time, value, span=100e-9, period=CLOCK_PERIOD):
    """Change of value over the last span of the run."""
    time = np.asarray(time, dtype=float)
    if time.size < 2:
        raise ValueError("no run to read a drift from")
    end = float(time[-1])
    return change(time, value, end - span, end, period)


def read_node_table(path):
    """Node voltages of a 'wrdata FILE all' table: time and name -> array.

    ngspice starts a new time column for every group of vectors of one type; branch currents
    (names with '#') are left out, and every time column must agree.
    """
    lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: no table")
    header, rows = lines[0], lines[1:]
    if header[0] != "time" or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: garbled table")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    scales = [index for index, name in enumerate(header) if name == "time"]
    for index in scales[1:]:
        if not np.array_equal(table[:, index], table[:, 0]):
            raise ValueError(f"{path}: time columns disagree")
    nodes = {name: table[:, index] for index, name in enumerate(header)
             if name != "time" and "#" not in name}
    if not nodes or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: no finite node voltages")
    return table[:, 0], nodes
