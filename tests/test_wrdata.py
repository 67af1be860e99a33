import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tramline.wrdata import WrdataError, read_wrdata

CASES = Path(__file__).parent / "cases"
NAMES = ["v(in)", "v(out)", "i(v1)"]


def charging(t):
    # 1 kOhm into 1 pF, stepped at 1 ns
    return np.where(t > 1e-9, 1 - np.exp(-(t - 1e-9) / 1e-9), 0.0)


def test_committed_file():
    waves = read_wrdata(CASES / "rc_small.txt")
    assert list(waves) == ["time"] + NAMES
    assert waves["time"][0] == 0.0 and waves["time"][-1] == pytest.approx(3e-9)
    assert waves["v(out)"][-1] == pytest.approx(1 - np.exp(-2), rel=0.01)
    assert waves["i(v1)"][-1] == pytest.approx(-(1 - waves["v(out)"][-1]) / 1e3, rel=1e-6)


def test_all_four_layouts_from_ngspice(tmp_path):
    shutil.copy(CASES / "rc_step.cir", tmp_path)
    run = subprocess.run(["ngspice", "-b", "rc_step.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    reference = read_wrdata(tmp_path / "single_names.txt")
    t = reference["time"]
    assert list(reference) == ["time"] + NAMES
    assert np.allclose(reference["v(out)"], charging(t), atol=0.005)
    for name in ("single_bare.txt", "multi_bare.txt", "multi_names.txt"):
        waves = read_wrdata(tmp_path / name, names=NAMES)
        assert list(waves) == list(reference)
        for key in reference:
            assert np.array_equal(waves[key], reference[key]), (name, key)


def test_bare_file_needs_names(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text(" 0.0 1.0 2.0\n 1e-9 1.5 2.5\n")
    with pytest.raises(WrdataError):
        read_wrdata(path)
    assert read_wrdata(path, names=["a", "b"])["b"].tolist() == [2.0, 2.5]
    with pytest.raises(WrdataError):
        read_wrdata(path, names=["a", "b", "c"])


def test_header_must_match_given_names():
    with pytest.raises(WrdataError):
        read_wrdata(CASES / "rc_small.txt", names=["v(out)", "v(in)", "i(v1)"])


GOOD = CASES / "rc_small.txt"


def garble(lines, case):
    if case == "empty":
        return []
    if case == "header only":
        return lines[:1]
    if case == "short row":
        return lines[:-1] + [" ".join(lines[-1].split()[:-1])]
    if case == "long row":
        return lines[:5] + [lines[5] + " 1.0"] + lines[6:]
    if case == "word":
        return lines[:5] + [lines[5].replace("0.00000000e+00", "abc", 1)] + lines[6:]
    if case == "nan":
        return lines[:5] + [lines[5].split()[0] + " nan 0.0 0.0"] + lines[6:]
    if case == "time order":
        return lines[:5] + [lines[6], lines[5]] + lines[7:]
    if case == "bad header":
        return ["time v(in) v(out)"] + lines[1:]
    raise AssertionError(case)


@pytest.mark.parametrize("case", ["empty", "header only", "short row", "long row", "word", "nan",
                                  "time order", "bad header"])
def test_garbled_file_raises(tmp_path, case):
    lines = GOOD.read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(garble(lines, case)) + "\n")
    with pytest.raises(WrdataError):
        read_wrdata(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WrdataError):
        read_wrdata(tmp_path / "absent.txt")


def test_separate_time_scales_must_agree(tmp_path):
    path = tmp_path / "scales.txt"
    path.write_text("time a time b\n0 1 0 2\n1e-9 1 2e-9 2\n")
    with pytest.raises(WrdataError):
        read_wrdata(path)
