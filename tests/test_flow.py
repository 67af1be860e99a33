import shutil
from pathlib import Path

import pytest

from tramline import flow

CASES = Path(__file__).parent / "cases"


def reports(tmp_path, corners="flow_corners.rpt", finish="flow_finish.rpt", drc="flow_drc.rpt"):
    for case, name in ((corners, "6_corners.rpt"), (finish, "6_finish.rpt"), (drc, "5_route_drc.rpt")):
        if case is not None:
            shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def test_known_figures(tmp_path):
    result = flow.figures(reports(tmp_path))
    assert result["setup_slack_ns"] == pytest.approx(0.412)
    assert result["hold_slack_ns"] == pytest.approx(0.027)
    assert result["setup_slack_fast_ns"] == pytest.approx(2.331)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.083)
    assert result["drc_violations"] == 2
    assert result["slew_violations"] == 3
    assert result["cap_violations"] == 1
    assert result["fanout_violations"] == 0
    assert result["unrouted_nets"] == 0
    assert result["violations"] == 6


def test_negative_slack_is_worst_in_either_corner_order(tmp_path):
    slow_first = flow.figures(reports(tmp_path, corners="flow_corners_slow_negative.rpt"))
    assert slow_first["setup_slack_ns"] == pytest.approx(-0.153)
    assert slow_first["hold_slack_ns"] == pytest.approx(0.041)
    assert slow_first["unrouted_nets"] == 2
    assert slow_first["antenna_violations"] == 1
    assert slow_first["violations"] == 2 + 2 + 1 + 3 + 1

    fast_first = flow.figures(reports(tmp_path, corners="flow_corners_fast_negative.rpt"))
    assert fast_first["setup_slack_ns"] == pytest.approx(0.307)
    assert fast_first["hold_slack_ns"] == pytest.approx(-0.062)


def test_clean_router_report_counts_zero(tmp_path):
    result = flow.figures(reports(tmp_path, drc="flow_drc_clean.rpt"))
    assert result["drc_violations"] == 0
    assert result["violations"] == 4


@pytest.mark.parametrize("missing", ["corners", "finish", "drc"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.ReportError):
        flow.figures(reports(tmp_path, **{missing: None}))


@pytest.mark.parametrize("case", [
    {"corners": "flow_corners_garbled.rpt"},
    {"corners": "flow_corners_no_fast.rpt"},
    {"finish": "flow_finish_no_cap.rpt"},
    {"drc": "flow_drc_garbled.rpt"},
])
def test_garbled_or_short_report_fails(tmp_path, case):
    with pytest.raises(flow.ReportError):
        flow.figures(reports(tmp_path, **case))


def test_command_exits_non_zero_on_a_bad_report(tmp_path, capsys):
    reports(tmp_path, corners="flow_corners_garbled.rpt")
    assert flow.main(["--reports", str(tmp_path)]) == 1
    reports(tmp_path)
    assert flow.main(["--reports", str(tmp_path)]) == 0
    assert "setup_slack_ns = 0.4120" in capsys.readouterr().out


def test_failed_flow_fails_the_command(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: 2)
    assert flow.main([]) == 1
