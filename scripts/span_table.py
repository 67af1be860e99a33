#!/usr/bin/env python3
"""Writes offset_cal's acceptance spans in rtl/offset_cal.sv from the link parameters of every corner."""
import argparse
import json
import pathlib
import re

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATTERN = re.compile(r"(?P<side>above|below)_value = '\{[^}]*\};")
CORNERS = ("typ", "slow", "fast")
MINIMUM_MV = 2.5
LONGEST = 7


def floor_span(code):
    """The span that the acceptance test used before the curves were measured, kept as a floor."""
    magnitude = abs(code)
    return 4 if magnitude < 16 else 3 if magnitude < 32 else 2


def first_span(trim_mv, index, direction):
    """Fewest codes from index in direction (+1 above, -1 below) whose trip point lies
    MINIMUM_MV beyond it, LONGEST when the range ends first (offset_cal clips the code there),
    or None when no code within LONGEST does."""
    for k in range(1, LONGEST + 1):
        other = index + direction * k
        if not 0 <= other < len(trim_mv):
            return LONGEST
        # a higher code lowers the trip point
        if direction * (trim_mv[index] - trim_mv[other]) >= MINIMUM_MV:
            return k
    return None


def spans(curves):
    """Span above and below every code from -63 to 63, the longest that any corner's curve needs.

    A corner whose curve finds no span within LONGEST codes at a code is left out there: at slow
    the drawn slicer leaves decisions near its trip point unfinished, and its measured curve
    rises for up to fifteen codes. Where no corner finds one, the span is LONGEST.
    """
    arrays = []
    for curve in curves:
        curve = np.asarray(curve, dtype=float)
        if curve.shape != (127,) or not np.all(np.isfinite(curve)):
            raise ValueError(f"a trim curve of 127 finite levels is needed, not {curve.shape}")
        arrays.append(curve)
    if not arrays:
        raise ValueError("no trim curve")
    result = {}
    for side, direction in (("above", 1), ("below", -1)):
        table = []
        for index in range(127):
            found = [k for k in (first_span(curve, index, direction) for curve in arrays) if k is not None]
            table.append(max([floor_span(index - 63)] + found) if found else LONGEST)
        result[side] = table
    return result


def table_text(side, values, indent="      "):
    entries = [str(int(value)) for value in values]
    rows = [", ".join(entries[k:k + 32]) for k in range(0, 127, 32)]
    return f"{side}_value = '{{\n" + ",\n".join(indent + row for row in rows) + "};"


def rewrite(source, tables):
    found = sorted(match.group("side") for match in PATTERN.finditer(source))
    if found != ["above", "below"]:
        raise ValueError(f"offset_cal holds the span tables {found}, not one above and one below")
    for values in tables.values():
        if len(values) != 127 or not all(1 <= value <= LONGEST for value in values):
            raise ValueError("a span table needs 127 entries from 1 to 7")
    return PATTERN.sub(lambda match: table_text(match.group("side"), tables[match.group("side")]), source)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=pathlib.Path, default=ROOT / "tests" / "cases")
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl" / "offset_cal.sv")
    args = parser.parse_args()
    curves = [json.loads((args.cases / f"link_{corner}.json").read_text())["trim_mv"] for corner in CORNERS]
    args.rtl.write_text(rewrite(args.rtl.read_text(), spans(curves)))


if __name__ == "__main__":
    main()
