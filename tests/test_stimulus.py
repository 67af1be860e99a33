import pytest

from tramline.stimulus import UI, code_bits, pwl_points, trim_bits, nrz_source


def test_edges_are_centred_on_the_bit_boundary():
    points = pwl_points([0.0, 1.2, 1.2, 0.0], [0.0, 1e-9, 1.5e-9, 2e-9], 30e-12)
    expected = [(0.0, 0.0), (1e-9 - 15e-12, 0.0), (1e-9 + 15e-12, 1.2),
                (2e-9 - 15e-12, 1.2), (2e-9 + 15e-12, 0.0)]
    assert len(points) == len(expected)
    for (time, level), (want_time, want_level) in zip(points, expected):
        assert time == pytest.approx(want_time, abs=1e-15)
        assert level == want_level


def test_overlapping_edges_fail():
    with pytest.raises(ValueError):
        pwl_points([0.0, 1.0, 0.0], [0.0, 1e-9, 1.01e-9], 30e-12)


def test_codes_most_significant_first():
    assert code_bits(6, 5) == [0, 0, 1, 1, 0]
    assert code_bits(1, 4) == [0, 0, 0, 1]
    with pytest.raises(ValueError):
        code_bits(32, 5)


def test_trim_sign_and_magnitude():
    assert trim_bits(5) == [1, 0, 0, 0, 1, 0, 1]
    assert trim_bits(-5) == [0, 0, 0, 0, 1, 0, 1]
    assert trim_bits(0) == [0, 0, 0, 0, 0, 0, 0]
    assert trim_bits(63) == [1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        trim_bits(64)


def test_inverted_source_holds_the_complement():
    lines = nrz_source("d", "n", [1, 0], 1e-9, 30e-12, 1.2, invert=True, ui=UI)
    assert lines[0] == "vd n 0 pwl("
    assert "0.000p 0" in lines[1] and "1485.000p 0" in lines[1] and "1515.000p 1.2" in lines[1]
