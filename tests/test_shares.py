import os

import pytest

from tramline.shares import SharesError, main, shares


def command(folder, name, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.cmd").write_text("cd here && run\n")
    (folder / name).write_text("done\n")
    os.utime(folder / f"{name}.cmd", (start, start))
    os.utime(folder / name, (start + seconds, start + seconds))


def signoff_folder(tmp_path, lane=(120.0, 80.0), slicer=30.0):
    root = tmp_path / "tram_line"
    root.mkdir()
    (root / "report.json").write_text("{}")
    for corner, seconds in zip(("typ", "slow"), lane):
        command(root / "spec" / "lane" / corner, "run.log", 1000.0, seconds)
    command(root / "spec" / "slicer" / "typ", "run.log", 2000.0, slicer)
    command(root / "spec" / "slicer" / "typ", "post.log", 2000.0 + slicer, 2.0)
    for sample in range(3):
        command(root / "spec" / "offset" / f"slow_sample_{sample + 1}", "command.log", 4000.0, 10.0)
    fault = root / "faults" / "trim_units"
    command(fault, "build.log", 3000.0, 10.0)
    command(fault, "run.log", 3010.0, 200.0)
    # the nested run inside the fault is spanned by the fault's run.log already
    command(fault / "run" / "spec" / "trim" / "typ", "run.log", 3011.0, 190.0)
    return root


def test_known_spans(tmp_path):
    table = shares(signoff_folder(tmp_path))
    assert table["lane"] == (pytest.approx(200.0), 2)
    assert table["slicer"] == (pytest.approx(32.0), 1)
    assert table["fault trim_units"] == (pytest.approx(210.0), 1)
    assert table["offset"] == (pytest.approx(30.0), 3)
    assert set(table) == {"lane", "slicer", "offset", "fault trim_units"}


@pytest.mark.parametrize("lane", [(300.0, 10.0), (10.0, 300.0)])
def test_order_of_runs_does_not_matter(tmp_path, lane):
    assert shares(signoff_folder(tmp_path, lane=lane))["lane"][0] == pytest.approx(310.0)


def test_unfinished_command_fails(tmp_path):
    root = signoff_folder(tmp_path)
    (root / "spec" / "slicer" / "typ" / "run.log").unlink()
    with pytest.raises(SharesError):
        shares(root)


def test_log_older_than_its_command_fails(tmp_path):
    root = signoff_folder(tmp_path)
    command(root / "spec" / "deser" / "typ", "run.log", 5000.0, -5.0)
    with pytest.raises(SharesError):
        shares(root)


def test_folder_without_report_or_runs_fails(tmp_path):
    with pytest.raises(SharesError):
        shares(tmp_path)
    (tmp_path / "report.json").write_text("{}")
    with pytest.raises(SharesError):
        shares(tmp_path)


def test_command_prints_minutes(tmp_path, capsys):
    root = signoff_folder(tmp_path)
    assert main([str(root)]) == 0
    out = capsys.readouterr().out
    assert "lane" in out and "3.3 min" in out
    assert main([str(tmp_path / "missing")]) == 1
