import subprocess
import sys

import pytest

from tramline import cpu

BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end:\n    pass\n"


def burn_in_child(seconds):
    subprocess.run([sys.executable, "-c", BURN.format(seconds=seconds)], check=True)


def burn_here(seconds):
    exec(BURN.format(seconds=seconds))


def test_child_and_own_cpu_are_told_apart():
    lines, spent = [], {}
    with cpu.part("child", spent, say=lines.append):
        burn_in_child(1.0)
    with cpu.part("own", spent, say=lines.append):
        burn_here(1.0)
    child = [float(word) for word in lines[0].split() if word.replace(".", "").isdigit()]
    own = [float(word) for word in lines[1].split() if word.replace(".", "").isdigit()]
    assert lines[0].startswith("# cpu child: ") and lines[1].startswith("# cpu own: ")
    assert child[0] == pytest.approx(1.0, abs=0.2) and child[1] < 0.4
    assert own[0] < 0.05 and own[1] == pytest.approx(1.0, abs=0.2)
    assert spent["child"] == pytest.approx(1.0, abs=0.4) and spent["own"] == pytest.approx(1.0, abs=0.2)


def test_parts_of_one_name_add_up():
    spent = {}
    for _ in range(2):
        with cpu.part("twice", spent, say=lambda text: None):
            burn_here(0.2)
    assert spent["twice"] == pytest.approx(0.4, abs=0.15)


def test_a_failing_part_is_still_counted_and_the_error_kept():
    spent, lines = {}, []
    with pytest.raises(RuntimeError):
        with cpu.part("failed", spent, say=lines.append):
            burn_here(0.2)
            raise RuntimeError("simulation failed")
    assert spent["failed"] == pytest.approx(0.2, abs=0.1)
    assert lines and lines[0].startswith("# cpu failed: ")
