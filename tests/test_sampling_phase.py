import numpy as np
import pytest

from tramline.timing import sampling_phase

UI = 500e-12
LAUNCH = 2e-9
CENTRE = 310e-12


def edges_for(late, decision, first, count=40):
    """Clock edges whose decision instants land late after the eye centre of bits first, first+2, ..."""
    bits = first + 2 * np.arange(count)
    return LAUNCH + CENTRE + bits * UI + late - decision


def test_sampling_point_150_ps_late_reads_150():
    decisions = {"even": 95e-12, "odd": 120e-12}
    edges = {"even": edges_for(150e-12, decisions["even"], 0),
             "odd": edges_for(150e-12, decisions["odd"], 1)}
    mean, sides = sampling_phase(edges, decisions, LAUNCH, CENTRE, UI)
    assert mean == pytest.approx(150e-12, abs=5e-12)
    assert sides["even"] == pytest.approx(150e-12, abs=5e-12)
    assert sides["odd"] == pytest.approx(150e-12, abs=5e-12)


def test_early_sampling_reads_negative():
    decisions = {"even": 95e-12, "odd": 120e-12}
    edges = {"even": edges_for(-80e-12, decisions["even"], 0),
             "odd": edges_for(-80e-12, decisions["odd"], 1)}
    mean, _ = sampling_phase(edges, decisions, LAUNCH, CENTRE, UI)
    assert mean == pytest.approx(-80e-12, abs=2e-12)


def test_decision_offset_is_added_not_subtracted():
    # the same edges read 2 x 100 ps apart when the decision offset changes sign
    edges = {"even": edges_for(0.0, 0.0, 0), "odd": edges_for(0.0, 0.0, 1)}
    later, _ = sampling_phase(edges, {"even": 100e-12, "odd": 100e-12}, LAUNCH, CENTRE, UI)
    earlier, _ = sampling_phase(edges, {"even": -100e-12, "odd": -100e-12}, LAUNCH, CENTRE, UI)
    assert later - earlier == pytest.approx(200e-12, abs=1e-12)


def test_unequal_slicers_in_both_orders():
    decisions = {"even": 100e-12, "odd": 100e-12}
    first = {"even": edges_for(40e-12, 100e-12, 0), "odd": edges_for(-20e-12, 100e-12, 1)}
    second = {"even": edges_for(-20e-12, 100e-12, 0), "odd": edges_for(40e-12, 100e-12, 1)}
    mean_first, sides_first = sampling_phase(first, decisions, LAUNCH, CENTRE, UI)
    mean_second, sides_second = sampling_phase(second, decisions, LAUNCH, CENTRE, UI)
    assert sides_first["even"] == pytest.approx(40e-12, abs=1e-12)
    assert sides_second["odd"] == pytest.approx(40e-12, abs=1e-12)
    assert mean_first == pytest.approx(mean_second, abs=1e-12)
    assert mean_first == pytest.approx(10e-12, abs=1e-12)


def test_missing_slicer_fails():
    with pytest.raises(ValueError):
        sampling_phase({"even": edges_for(0, 0, 0)}, {"even": 0.0, "odd": 0.0}, LAUNCH, CENTRE, UI)


def test_no_edges_fail():
    with pytest.raises(ValueError):
        sampling_phase({"even": np.array([]), "odd": edges_for(0, 0, 1)}, {"even": 0.0, "odd": 0.0},
                       LAUNCH, CENTRE, UI)
