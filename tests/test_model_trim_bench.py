import numpy as np
import pytest

from model.trim import CODES
from model.trim_bench import trim_figures


def test_linear_curve_gives_its_range_and_step():
    figures = trim_figures(-2.0 * CODES)
    assert figures["range_pos_mv"] == pytest.approx(126.0)
    assert figures["range_neg_mv"] == pytest.approx(126.0)
    assert figures["step_mv"] == pytest.approx(2.0)
    assert figures["reversals"] == 0


def test_unequal_sides_in_both_orders():
    curve = np.where(CODES > 0, -1.0 * CODES, -2.0 * CODES)
    figures = trim_figures(curve)
    mirrored = trim_figures(-curve[::-1])
    assert figures["range_pos_mv"] == pytest.approx(63.0)
    assert figures["range_neg_mv"] == pytest.approx(126.0)
    assert mirrored["range_pos_mv"] == pytest.approx(126.0)
    assert mirrored["range_neg_mv"] == pytest.approx(63.0)


def test_largest_step_and_a_reversal_are_found():
    curve = -2.0 * CODES
    curve[CODES >= 32] -= 6.0
    curve[CODES == 10] = curve[CODES == 9] + 1.0
    figures = trim_figures(curve)
    assert figures["step_mv"] == pytest.approx(8.0)
    assert figures["reversals"] == 1


def test_short_or_nan_curve_fails():
    with pytest.raises(ValueError):
        trim_figures(np.zeros(126))
    curve = -2.0 * CODES
    curve[5] = np.nan
    with pytest.raises(ValueError):
        trim_figures(curve)
