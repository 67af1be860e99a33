import pytest

from tramline.duty import main, read_figures, summarise

LOG = """Total analysis time (seconds) = 61.2
up_388n1            =  3.887794e-07
duty_ps = -1.550000000e+00
duty_error_ps = 1.5500000000e+00
drift_ps = -3.300000000e-01
vb_mv = 6.2342620000e+02
"""


def test_figures_of_a_run_log():
    assert read_figures(LOG) == {"duty_ps": -1.55, "drift_ps": -0.33}


@pytest.mark.parametrize("text", [LOG.replace("duty_ps = -1.55", "duty_ps = nan"),
                                  LOG.replace("drift_ps", "drift"),
                                  LOG.replace("-1.550000000e+00", "-1.55.0e+00"),
                                  "", "Error: measure duty_ps failed"])
def test_garbled_log_fails(text):
    with pytest.raises(ValueError):
        read_figures(text)


def test_spread_of_known_samples():
    samples = {"sample 1": {"duty_ps": 2.0, "drift_ps": 0.1}, "sample 2": {"duty_ps": -6.0, "drift_ps": -0.4},
               "sample 3": {"duty_ps": 4.0, "drift_ps": 0.2}}
    spread = summarise(samples)
    assert (spread.count, spread.worst, spread.worst_sample) == (3, -6.0, "sample 2")
    assert spread.mean == pytest.approx(0.0)
    assert spread.sigma == pytest.approx(5.2915, abs=1e-4)
    assert spread.worst_drift == -0.4


@pytest.mark.parametrize("order", [1, -1])
def test_worst_does_not_depend_on_order(order):
    items = [("sample 1", {"duty_ps": 7.5, "drift_ps": 0.0}), ("sample 2", {"duty_ps": -3.0, "drift_ps": 0.5})]
    spread = summarise(dict(items[::order]))
    assert (spread.worst, spread.worst_sample, spread.worst_drift) == (7.5, "sample 1", 0.5)


def test_one_sample_is_no_spread():
    with pytest.raises(ValueError):
        summarise({"sample 1": {"duty_ps": 1.0, "drift_ps": 0.0}})


def test_summary_lists_a_failed_run_and_a_miss(tmp_path, capsys):
    for number, duty in ((1, 3.0), (2, -12.0), (3, None)):
        folder = tmp_path / "slow" / "spec" / "clock_duty" / f"slow_sample_{number}"
        folder.mkdir(parents=True)
        text = LOG.replace("-1.550000000e+00", f"{duty}") if duty is not None else "Error: timestep too small"
        (folder / "run.log").write_text(text)
    assert main([str(tmp_path), "slow"]) == 1
    printed = capsys.readouterr().out
    assert "| slow | 2 | -12.00 | sample 2 |" in printed
    assert "miss: slow: sample 2 has -12.00 ps" in printed
    assert "miss: slow, sample 3: no duty_ps in the log" in printed
