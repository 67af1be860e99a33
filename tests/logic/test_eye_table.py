import json
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]


def table_levels(text):
    """Entries of eye_centre's trim table in 0.25 mV, from code -63 to 63."""
    found = re.search(r"table_value = '\{([^}]*)\};", text)
    if found is None:
        raise ValueError("no trim table")
    values = [int(entry) for entry in found.group(1).replace("\n", " ").split(",")]
    if len(values) != 127:
        raise ValueError(f"{len(values)} entries, not 127")
    return np.array(values)


def test_table_follows_the_typical_trim_curve():
    levels = table_levels((ROOT / "rtl" / "eye_centre.sv").read_text())
    trim_mv = np.array(json.loads((ROOT / "tests" / "cases" / "link_typ.json").read_text())["trim_mv"])
    # a positive code lowers the trip point, and the table counts that fall
    assert np.abs(levels / 4 + trim_mv).max() <= 0.125 + 1e-9


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        table_levels("logic x;")
    with pytest.raises(ValueError):
        table_levels("table_value = '{1, 2, 3};")
    with pytest.raises(ValueError):
        table_levels("table_value = '{" + ", ".join(["1"] * 126 + ["x"]) + "};")


def test_generator_writes_the_curve_in_quarter_millivolts():
    from scripts.eye_table import rewrite

    curve = np.linspace(115.0, -140.0, 127)
    text = rewrite("x\n    table_value = '{0};\ny", curve)
    levels = table_levels(text)
    assert levels[0] == -460 and levels[-1] == 560
    assert np.abs(levels / 4 + curve).max() <= 0.125 + 1e-9


def test_generator_refuses_a_short_curve_or_a_missing_table():
    from scripts.eye_table import rewrite

    with pytest.raises(ValueError):
        rewrite("table_value = '{0};", np.zeros(126))
    with pytest.raises(ValueError):
        rewrite("table_value = '{0};", np.full(127, np.nan))
    with pytest.raises(ValueError):
        rewrite("logic x;", np.zeros(127))
