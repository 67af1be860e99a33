import math
from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    pass


def _parse_row(fields, path, line_number):
    values = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise WrdataError(f"{path}:{line_number}: not a number: {field!r}") from None
        if not math.isfinite(value):
            raise WrdataError(f"{path}:{line_number}: non-finite value {field!r}")
        values.append(value)
    return values


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None, scale="time"):
    """Read the columns that ngspice's wrdata writes.

    A file written with wr_vecnames names its own columns. Without that header
    the vector names must be given, in the order of the wrdata command. Both
    the single-scale layout (time, v1, v2, ...) and the default one
    (time, v1, time, v2, ...) are read. Returns name -> array, plus the scale
    ('time', or 'frequency' for an ac sweep).
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WrdataError(f"{path}: empty file")

    header = None
    if not _is_number(lines[0][1][0]):
        header = lines[0][1]
        lines = lines[1:]
    if not lines:
        raise WrdataError(f"{path}: header but no data")

    rows = []
    width = len(lines[0][1])
    for number, fields in lines:
        if len(fields) != width:
            raise WrdataError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        rows.append(_parse_row(fields, path, number))
    table = np.array(rows)

    # layout
    if header is not None:
        if len(header) != width:
            raise WrdataError(f"{path}: header has {len(header)} names for {width} columns")
        if header[0].lower() != scale:
            raise WrdataError(f"{path}: first column is {header[0]!r}, not {scale}")
        multiscale = width > 2 and header[2].lower() == scale
        if multiscale:
            vectors = header[1::2]
            if width % 2 or any(name.lower() != scale for name in header[0::2]):
                raise WrdataError(f"{path}: header does not alternate {scale} and vector")
        else:
            vectors = header[1:]
            if any(name.lower() == scale for name in vectors):
                raise WrdataError(f"{path}: unexpected {scale} column in header")
        if names is not None and [name.lower() for name in names] != [name.lower() for name in vectors]:
            raise WrdataError(f"{path}: header names {vectors} differ from {list(names)}")
    else:
        if names is None:
            raise WrdataError(f"{path}: no header line, so the vector names must be given")
        vectors = list(names)
        if not vectors:
            raise WrdataError("no vector names given")
        if width == len(vectors) + 1:
            multiscale = False
        elif width == 2 * len(vectors):
            multiscale = True
        else:
            raise WrdataError(f"{path}: {width} columns do not fit {len(vectors)} vectors")

    # one scale column only
    time = table[:, 0]
    if multiscale:
        for column in range(2, width, 2):
            if not np.array_equal(table[:, column], time):
                raise WrdataError(f"{path}: vectors have different {scale} scales")
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    if np.any(np.diff(time) < 0):
        raise WrdataError(f"{path}: {scale} decreases")

    result = {scale: time}
    for index, name in enumerate(vectors):
        if name in result:
            raise WrdataError(f"{path}: vector {name!r} appears twice")
        result[name] = values[:, index].copy()
    return result
