import json
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
CODES = np.arange(-63, 64)


def rtl_tables(text):
    tables = {}
    for side in ("above", "below"):
        found = re.search(side + r"_value = '\{([^}]*)\};", text)
        if found is None:
            raise ValueError(f"no {side} table")
        tables[side] = [int(entry) for entry in found.group(1).replace("\n", " ").split(",")]
    return tables


def test_rtl_tables_follow_the_link_cases():
    from scripts.span_table import CORNERS, spans

    curves = [json.loads((ROOT / "tests" / "cases" / f"link_{corner}.json").read_text())["trim_mv"]
              for corner in CORNERS]
    assert rtl_tables((ROOT / "rtl" / "offset_cal.sv").read_text()) == spans(curves)


def test_straight_curve_needs_three_codes_away_from_zero():
    from scripts.span_table import spans

    # 1 mV a code: 2.5 mV takes three codes, and the earlier spans stay as a floor
    tables = spans([-1.0 * CODES])
    assert tables["above"][63 + 40] == 3 and tables["below"][63 + 40] == 3
    assert tables["above"][63 + 5] == 4 and tables["below"][63 - 20] == 3
    # 5 mV a code needs one, so the floor of 4, 3 and 2 codes stands
    steep = spans([-5.0 * CODES])
    assert steep["above"][63 + 5] == 4 and steep["above"][63 + 20] == 3 and steep["above"][63 + 40] == 2


def test_rising_step_lengthens_the_span_across_it_only():
    from scripts.span_table import spans

    curve = -2.0 * CODES
    curve[63 + 32:] += 4.0  # code 32 trips 2 mV above code 31
    tables = spans([curve])
    # from 33 two codes down reach 31, which trips lower than 33
    assert tables["below"][63 + 33] == 4
    assert tables["above"][63 + 31] == 4
    assert tables["below"][63 + 40] == 2 and tables["above"][63 + 40] == 2
    # the same step on the negative side mirrors it
    mirrored = spans([-curve[::-1]])
    assert mirrored["above"][63 - 33] == 4 and mirrored["below"][63 - 31] == 4


def test_longest_curve_wins_in_both_orders():
    from scripts.span_table import spans

    gentle = -1.0 * CODES
    steep = -5.0 * CODES
    assert spans([gentle, steep]) == spans([steep, gentle])
    assert spans([gentle, steep])["above"][63 + 40] == 3


def test_range_end_and_flat_curve_take_the_longest_span():
    from scripts.span_table import LONGEST, spans

    tables = spans([-1.0 * CODES])
    assert tables["above"][126] == LONGEST and tables["below"][0] == LONGEST
    flat = spans([np.zeros(127)])
    assert set(flat["above"]) == {LONGEST} and set(flat["below"]) == {LONGEST}


def test_garbled_curves_and_tables_fail():
    from scripts.span_table import rewrite, spans

    with pytest.raises(ValueError):
        spans([np.zeros(126)])
    with pytest.raises(ValueError):
        spans([np.full(127, np.nan)])
    with pytest.raises(ValueError):
        spans([])
    tables = spans([-1.0 * CODES])
    with pytest.raises(ValueError):
        rewrite("above_value = '{0};", tables)
    with pytest.raises(ValueError):
        rewrite("logic x;", tables)
    with pytest.raises(ValueError):
        rewrite("above_value = '{0}; below_value = '{0};", {"above": [0] * 127, "below": [2] * 127})
    with pytest.raises(ValueError):
        rtl_tables("below_value = '{1};")


def test_generator_writes_both_tables():
    from scripts.span_table import rewrite, spans

    tables = spans([-1.0 * CODES])
    text = rewrite("x\n    above_value = '{0};\n    below_value = '{0};\ny", tables)
    assert rtl_tables(text) == tables
