import numpy as np

UI = 500e-12


def pwl_points(levels, times, edge):
    """Corner points of a waveform that holds levels[k] from times[k] and ramps over edge to the next."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        start = times[k] - edge / 2
        if start <= points[-1][0]:
            raise ValueError("edges overlap: times too close for the edge")
        points.append((start, levels[k - 1]))
        points.append((start + edge, levels[k]))
    return points


def pwl_source(name, node, points, reference="0"):
    pairs = [f"{time * 1e12:.3f}p {value:.6g}" for time, value in points]
    lines = [f"v{name} {node} {reference} pwl("]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    lines.append("+ )")
    return lines


def bit_levels(bits, high, invert=False):
    bits = np.asarray(bits, dtype=int)
    if invert:
        bits = 1 - bits
    return [high * float(bit) for bit in bits]


def nrz_source(name, node, bits, t0, edge, high, invert=False, ui=UI):
    """Bit k launched at t0 + k*ui; the first bit is held from time zero."""
    times = [t0 + k * ui for k in range(len(bits))]
    return pwl_source(name, node, pwl_points(bit_levels(bits, high, invert), times, edge))


def clock_bits(count):
    """Forwarded clock as bits of one UI: high in even UIs, so it rises where the even bits start."""
    return np.array([1 - (k % 2) for k in range(count)])


def kit_inverter(name, output, data, supply, size=2):
    return f"x{name} {output} {data} {supply} 0 sg13g2_inv_{size}"


def code_bits(value, width):
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def trim_bits(value):
    """Sign and six bits of magnitude, most significant first; the sign bit is set for a positive
    code, which loads the slicer's inn side and lowers its trip point."""
    if not -63 <= value <= 63:
        raise ValueError(f"trim {value} outside -63..63")
    return [1 if value > 0 else 0] + code_bits(abs(value), 6)


def code_drivers(prefix, nodes, bits, supply, vdd):
    """Each code bit enters through a kit inverter driven with its complement, as a register would."""
    lines = []
    for node, bit in zip(nodes, bits):
        tag = node.replace("[", "").replace("]", "")
        lines.append(f"v{prefix}_{tag} {tag}_n 0 {vdd * (1 - bit):.6g}")
        lines.append(kit_inverter(f"{prefix}_{tag}", node, f"{tag}_n", supply, 1))
    return lines
