import numpy as np
import pytest

from tramline import deser

VDD = 1.2
STEP = 1e-12


def ramp(time, start, stop, low, high):
    return low + (high - low) * np.clip((time - start) / (stop - start), 0, 1)


def test_settle_margin_reads_the_entry_into_the_band():
    time = np.arange(0, 2e-9, STEP)
    # rises from 0 to vdd between 0.5 and 0.7 ns, so it is within 10 % from 0.68 ns
    node = ramp(time, 0.5e-9, 0.7e-9, 0, VDD)
    margin = deser.settle_margins(time, node, [1.0e-9], VDD)[0]
    assert margin == pytest.approx(320e-12, abs=2e-12)


def test_settle_margin_of_a_falling_node_and_a_late_one():
    time = np.arange(0, 2e-9, STEP)
    falling = ramp(time, 0.8e-9, 0.9e-9, VDD, 0)
    assert deser.settle_margins(time, falling, [1.0e-9], VDD)[0] == pytest.approx(110e-12, abs=2e-12)
    # still moving at the edge: negative, by the time it still needs to reach the band
    late = ramp(time, 0.9e-9, 1.1e-9, 0, VDD)
    assert deser.settle_margins(time, late, [1.0e-9], VDD)[0] == pytest.approx(-80e-12, abs=2e-12)


def test_settle_margin_takes_each_edge_on_its_own():
    time = np.arange(0, 4e-9, STEP)
    node = ramp(time, 0.2e-9, 0.3e-9, 0, VDD) - ramp(time, 2.7e-9, 2.8e-9, 0, VDD)
    margins = deser.settle_margins(time, node, [1e-9, 3e-9], VDD)
    assert margins[0] == pytest.approx(710e-12, abs=2e-12)
    assert margins[1] == pytest.approx(210e-12, abs=2e-12)
    margins = deser.settle_margins(time, node, [3e-9, 1e-9], VDD)
    assert margins.min() == pytest.approx(210e-12, abs=2e-12)


def test_hold_margin_counts_from_the_closed_gate():
    time = np.arange(0, 2e-9, STEP)
    # input leaves the band at 0.5 + 0.1 * 0.2 ns = 0.52 ns; the gate closes at 0.35 ns
    node = ramp(time, 0.5e-9, 0.7e-9, VDD, 0)
    margin = deser.hold_margins(time, node, [0.3e-9], [0.35e-9], VDD)[0]
    assert margin == pytest.approx(170e-12, abs=2e-12)
    # a swapped edge and closing instant is refused
    with pytest.raises(ValueError):
        deser.hold_margins(time, node, [0.35e-9], [0.3e-9], VDD)


def test_hold_margin_is_negative_when_the_input_moves_at_the_edge():
    time = np.arange(0, 2e-9, STEP)
    node = ramp(time, 0.25e-9, 0.45e-9, 0, VDD)
    margin = deser.hold_margins(time, node, [0.35e-9], [0.4e-9], VDD)[0]
    assert margin < 0


def test_edge_outside_the_waveform_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(ValueError):
        deser.settle_margins(time, np.zeros_like(time), [2e-9], VDD)


def test_words_and_their_grouping():
    decisions = np.array([1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 1])
    words = deser.expected_words(decisions, [6, 10], -6)
    # q[0] is the earliest bit and the least significant
    assert list(words) == [0b1001, 0b1011]
    first, errors = deser.best_first(decisions, [6, 10], words)
    assert (first, errors) == (-6, 0)
    shifted = deser.expected_words(decisions, [6, 10], -5)
    assert deser.best_first(decisions, [6, 10], shifted)[0] == -5
    with pytest.raises(ValueError):
        deser.expected_words(decisions, [2], -6)


def test_read_words_and_nearest_edge():
    time = np.arange(0, 1e-9, STEP)
    high, low = np.full_like(time, VDD), np.zeros_like(time)
    assert list(deser.read_words(time, [high, low, low, high], [0.5e-9], VDD)) == [0b1001]
    edges = np.array([0, 1e-9, 2e-9])
    assert list(deser.nearest(edges, np.array([0.4e-9, 0.6e-9, 1.9e-9]))) == [0, 1, 2]
    with pytest.raises(ValueError):
        deser.nearest(edges, np.array([2.1e-9]))


def test_analysis_time_from_the_log():
    assert deser.analysis_cpu("x\nTotal analysis time (seconds) = 97.5\n") == pytest.approx(97.5)
    with pytest.raises(ValueError):
        deser.analysis_cpu("Total elapsed time (seconds) = 3")


def test_missing_waveform_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        deser.main()
