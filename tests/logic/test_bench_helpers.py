import json
from pathlib import Path

import numpy as np
import pytest
from xml.etree.ElementTree import ParseError

from model.link import LinkModel, LinkParameters
from tests.logic.__main__ import read_outcomes
from tests.logic.bench import centre_shift, eye_centre_ps, eye_height_mv, phase_errors

CASE = Path(__file__).resolve().parents[1] / "cases" / "link_typ.json"


def rectangular(start_ps, level_mv=100.0):
    data = json.loads(CASE.read_text())
    steps = int(start_ps // 10)
    data.update(pulse_step_ps=10.0, pulse_mv=[0.0] * steps + [level_mv] * 50 + [0.0] * 20, zero_mv=-40.0)
    return LinkParameters(data)


def test_eye_centre_of_a_rectangular_pulse():
    # open from 100 to 590 ps, and the centre moves with the pulse
    assert eye_centre_ps(rectangular(100.0)) == pytest.approx(345.0, abs=10.0)
    assert eye_centre_ps(rectangular(300.0)) == pytest.approx(545.0, abs=10.0)


def test_phase_error_sign():
    # errors wrap at half a UI, so the base delay first brings bit 0 to the eye centre
    parameters = rectangular(100.0)
    link = LinkModel(parameters, offsets_mv=np.zeros((16, 2)), extra_delay_ps=0.0)
    base = -phase_errors(link)[0, 0]
    link = LinkModel(parameters, offsets_mv=np.zeros((16, 2)), extra_delay_ps=base)
    early = phase_errors(link)[0, 0]
    link = LinkModel(parameters, offsets_mv=np.zeros((16, 2)), extra_delay_ps=base + 100.0)
    assert abs(early) < 1.0
    assert phase_errors(link)[0, 0] - early == pytest.approx(100.0)


def test_centre_shift_puts_the_middle_of_the_eye():
    parameters = rectangular(100.0, level_mv=200.0)
    # levels -40 and +160 mV, scaled by half: -40 and +60, middle +10 plus the shift
    assert centre_shift(parameters, 0.5, 35.0) == pytest.approx(25.0)
    assert centre_shift(parameters, 1.0, 0.0) == pytest.approx(-60.0)


def flat_pulses(level_mv, neighbour_mv, width=50):
    data = json.loads(CASE.read_text())
    data.update(pulse_step_ps=10.0, pulse_mv=[0.0] * 10 + [level_mv] * width + [0.0] * 20,
                neighbour_mv=[0.0] * 10 + [neighbour_mv] * width + [0.0] * 20)
    return LinkParameters(data)


def test_eye_height_less_both_neighbours():
    assert eye_height_mv(flat_pulses(100.0, 0.0)) == pytest.approx(100.0)
    assert eye_height_mv(flat_pulses(100.0, 10.0)) == pytest.approx(80.0)
    assert eye_height_mv(flat_pulses(100.0, -10.0)) == pytest.approx(80.0)
    # a pulse two UI long closes the eye by its own tail at every instant
    assert eye_height_mv(flat_pulses(100.0, 0.0, width=100)) == pytest.approx(0.0, abs=1e-9)


def test_outcomes_read_and_missing_results_fail(tmp_path):
    xml = tmp_path / "results.xml"
    xml.write_text('<testsuites><testsuite><testcase name="a"/>'
                   '<testcase name="b"><failure type="AssertionError"/></testcase>'
                   '<testcase name="c"><skipped/></testcase>'
                   '<testcase name="d"><failure type="IndexError"/></testcase></testsuite></testsuites>')
    assert read_outcomes(xml) == {"a": "pass", "b": "miss", "d": "crash"}
    with pytest.raises(RuntimeError):
        read_outcomes(tmp_path / "none.xml")
    xml.write_text("<testsuites><testsuite></testsuite></testsuites>")
    with pytest.raises(RuntimeError):
        read_outcomes(xml)
    xml.write_text("<testsuites")
    with pytest.raises(ParseError):
        read_outcomes(xml)
