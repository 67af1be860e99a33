#!/usr/bin/env python3
"""Writes eye_centre's trim table in rtl/eye_centre.sv from the typical link parameters."""
import argparse
import json
import pathlib
import re

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
PATTERN = re.compile(r"table_value = '\{[^}]*\};")


def table_text(trim_mv, indent="      "):
    """The table as SystemVerilog, fall of the trip point in 0.25 mV from code -63 to 63."""
    trim_mv = np.asarray(trim_mv, dtype=float)
    if trim_mv.shape != (127,) or not np.all(np.isfinite(trim_mv)):
        raise ValueError(f"a trim curve of 127 finite levels is needed, not {trim_mv.shape}")
    entries = [str(int(value)) for value in np.rint(-4 * trim_mv)]
    rows = [", ".join(entries[k:k + 16]) for k in range(0, 127, 16)]
    return "table_value = '{\n" + ",\n".join(indent + row for row in rows) + "};"


def rewrite(source, trim_mv):
    if len(PATTERN.findall(source)) != 1:
        raise ValueError("eye_centre holds no single trim table")
    return PATTERN.sub(lambda _: table_text(trim_mv), source)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", type=pathlib.Path, default=ROOT / "tests" / "cases" / "link_typ.json")
    parser.add_argument("--rtl", type=pathlib.Path, default=ROOT / "rtl" / "eye_centre.sv")
    args = parser.parse_args()
    trim_mv = json.loads(args.params.read_text())["trim_mv"]
    args.rtl.write_text(rewrite(args.rtl.read_text(), trim_mv))


if __name__ == "__main__":
    main()
