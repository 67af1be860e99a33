import math
from pathlib import Path

import numpy as np


class ColumnError(ValueError):
    pass


def read_columns(path):
    """Columns that ngspice's wrdata writes with wr_singlescale and wr_vecnames, for any analysis.

    The first column is the scale (time, frequency or the swept source) and is returned as 'scale'.
    """
    path = Path(path)
    if not path.is_file():
        raise ColumnError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ColumnError(f"{path}: no header and data")
    header, rows = lines[0], lines[1:]
    if len(set(header)) != len(header):
        raise ColumnError(f"{path}: repeated column names")
    table = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise ColumnError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ColumnError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ColumnError(f"{path}:{number}: non-finite value")
        table.append(values)
    table = np.array(table)
    result = {"scale": table[:, 0]}
    for index, name in enumerate(header[1:], start=1):
        result[name] = table[:, index]
    return result
