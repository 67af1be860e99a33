import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCH = Path(__file__).parents[1] / "benches" / "delay.sp"
VDD = 1.2
EDGE = 30e-12

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def control_section():
    text = BENCH.read_text()
    return text[text.index("\n.control") + 1:text.index(".endc")] + ".endc\n"


def step_start(tap):
    return 11e-9 + 2.42e-9 * (tap - 1)


def pulses(rises, width=0.5e-9):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, VDD),
                   (rise + width - EDGE / 2, VDD), (rise + width + EDGE / 2, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def walk(taps, fine, clock_late=None, settling=0.0):
    """Edges of a line with the given tap and fine delays, walked as the bench walks it.

    The select flops take each move on the first edge of out after it, and the new tap drives out
    from just after that edge. settling is added to the new tap's first edge, as the tree
    switching under it gives.
    """
    clock = [1e-9, 2e-9, 3e-9, 4e-9] + [8e-9 + k * 1e-9 for k in range(84)]
    edges = []
    begin = 0.0
    for tap, delay in enumerate(taps):
        move = step_start(tap + 1) if tap < 31 else 1.0
        passed = [rise + delay for rise in clock[4:] if rise + delay >= begin]
        kept = [edge for edge in passed if edge < move] + [edge for edge in passed if edge >= move][:1]
        if tap:
            kept[0] += settling
        edges += [(edge, tap % 8) for edge in kept]
        begin = kept[-1] + 0.1e-9
    out = [edge for edge, _ in edges]
    low = [edge + fine[code] for edge, code in edges]
    high = [edge + fine[code + 8] for edge, code in edges]
    divided = out[::4]
    if clock_late is not None:
        divided[clock_late] += 0.3e-9
    return clock, out, low, high, divided


def run(tmp_path, taps, fine, clock_late=None, drop_out_after=None, settling=0.0):
    clock, out, low, high, divided = walk(taps, fine, clock_late, settling)
    if drop_out_after is not None:
        out = [t for t in out if t < drop_out_after]
    deck = ["delay walk on given edges", f"vvdd vdd 0 {VDD}",
            f"vck ckin 0 pwl({pulses(clock)})", f"vout cout 0 pwl({pulses(out)})",
            f"vfa fa 0 pwl({pulses(low)})", f"vfb fb 0 pwl({pulses(high)})",
            f"v250 clk_250 0 pwl({pulses(divided, 2e-9)})",
            control_section(), ".end"]
    path = tmp_path / "walk.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.M)}
    return figures, log


def uniform_taps(first=700e-12, step=80e-12, odd_extra=0.0):
    return [first + step * k + (odd_extra if k % 2 else 0.0) for k in range(32)]


FINE = [100e-12 + 10e-12 * code for code in range(16)]


def test_uniform_line(tmp_path):
    figures, log = run(tmp_path, uniform_taps(), FINE)
    assert figures["coarse_step_ps"] == pytest.approx(80, abs=0.5)
    assert figures["fine_step_ps"] == pytest.approx(10, abs=0.5)
    assert figures["min_step_ps"] == pytest.approx(10, abs=0.5)
    assert figures["max_step_ps"] == pytest.approx(10, abs=0.5)
    assert figures["range_ps"] == pytest.approx(31 * 80 + 70, abs=1)
    assert figures["tap0_delay_ps"] == pytest.approx(700, abs=1)
    assert figures["fine_ratio"] == pytest.approx(0.125, abs=0.002)
    assert figures["deskew_min_step_ps"] == pytest.approx(10, abs=0.5)
    assert figures["short_cycles"] == 0
    assert "fine code 15 delay" in log


@pytest.mark.parametrize("odd_extra, long_step, short_step", [(6e-12, 86, 74), (-6e-12, 86, 74)])
def test_alternating_taps_in_both_orders(tmp_path, odd_extra, long_step, short_step):
    figures, _ = run(tmp_path, uniform_taps(odd_extra=odd_extra), FINE)
    assert figures["coarse_max_step_ps"] == pytest.approx(long_step, abs=0.5)
    assert figures["coarse_min_step_ps"] == pytest.approx(short_step, abs=0.5)
    assert figures["max_step_ps"] == pytest.approx(long_step - 70, abs=0.5)
    assert figures["min_step_ps"] == pytest.approx(short_step - 70, abs=0.5)


def test_fine_codes_beyond_a_tap_are_not_monotonic(tmp_path):
    fine = [100e-12 + 12e-12 * code for code in range(16)]
    figures, _ = run(tmp_path, uniform_taps(), fine)
    assert figures["min_step_ps"] == pytest.approx(80 - 84, abs=0.5)
    assert figures["max_step_ps"] == pytest.approx(12, abs=0.5)


def test_first_edge_of_a_new_tap_is_left_out(tmp_path):
    figures, _ = run(tmp_path, uniform_taps(), FINE, settling=-40e-12)
    assert figures["coarse_min_step_ps"] == pytest.approx(80, abs=0.5)
    assert figures["coarse_max_step_ps"] == pytest.approx(80, abs=0.5)
    assert figures["min_step_ps"] == pytest.approx(10, abs=0.5)


def test_short_word_clock_cycle_is_counted(tmp_path):
    figures, _ = run(tmp_path, uniform_taps(), FINE, clock_late=10)
    assert figures["short_cycles"] >= 1


def test_word_clock_after_the_walk_is_not_counted(tmp_path):
    figures, log = run(tmp_path, uniform_taps(), FINE, clock_late=18)
    assert "rise19" in log
    assert figures["short_cycles"] == 0


def test_stopped_output_fails(tmp_path):
    figures, log = run(tmp_path, uniform_taps(), FINE, drop_out_after=60e-9)
    assert re.search(r"meas tran out\d+ .*failed", log), log[-2000:]
