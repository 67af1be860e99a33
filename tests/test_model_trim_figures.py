import numpy as np
import pytest

from model.trim import CODES, measured_curve, trim_figures


def test_linear_curve_gives_its_range_and_step():
    figures = trim_figures(-2.0 * CODES)
    assert figures["range_pos_mv"] == pytest.approx(126.0)
    assert figures["range_neg_mv"] == pytest.approx(126.0)
    assert figures["range_mv"] == pytest.approx(126.0)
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
    assert figures["range_mv"] == pytest.approx(63.0)
    assert mirrored["range_mv"] == pytest.approx(63.0)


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


def deck_result(positive_slope=-2e-3, negative_slope=-2e-3, offset=0.01):
    codes = np.array([0, 1, -1, 2, -2, 4, -4, 8, -8, 16, -16, 32, -32, 63, -63])
    slopes = np.where(codes > 0, positive_slope, negative_slope)
    return codes, offset + slopes * codes


def test_measured_curve_takes_the_smaller_side_and_counts_nothing_unresolved():
    codes, trips = deck_result(positive_slope=-1.5e-3)
    _, _, figures = measured_curve(codes, trips, np.zeros(codes.size, dtype=bool))
    assert figures["range_pos_mv"] == pytest.approx(94.5)
    assert figures["range_neg_mv"] == pytest.approx(126.0)
    assert figures["range_mv"] == pytest.approx(94.5)
    assert figures["unresolved_codes"] == 0
    codes, trips = deck_result(negative_slope=-1.5e-3)
    _, _, figures = measured_curve(codes, trips, np.zeros(codes.size, dtype=bool))
    assert figures["range_mv"] == pytest.approx(94.5)
    assert figures["range_neg_mv"] == pytest.approx(94.5)


def test_unresolved_code_is_counted_and_left_out_of_the_curve():
    codes, trips = deck_result()
    trips[codes == -63] = 0.5
    unresolved = codes == -63
    shifts, _, figures = measured_curve(codes, trips, unresolved)
    assert figures["unresolved_codes"] == 1
    # the curve goes on at the slope of codes -16 and -32 beyond -32
    assert shifts[0] * 1e3 == pytest.approx(126.0)
    assert figures["range_mv"] == pytest.approx(126.0)


def test_garbled_deck_result_fails():
    codes, trips = deck_result()
    with pytest.raises(ValueError):
        measured_curve(codes, trips, np.zeros(codes.size - 1, dtype=bool))
    with pytest.raises(ValueError):
        measured_curve(codes, trips, np.zeros(codes.size))
    trips[codes == 8] = np.nan
    with pytest.raises(ValueError):
        measured_curve(codes, trips, np.zeros(codes.size, dtype=bool))
