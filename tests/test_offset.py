import ctypes
import math
from pathlib import Path

import pytest

from tramline import offset
from tramline.offset import (Bracket, CalibrationFault, SearchError, check_alternation, check_log,
                             check_resolved, code_shares, decision, measure, trip_point)
from tramline.spice import SimulationError

CASES = Path(__file__).parent / "cases"


class Slicer:
    """Trip point in volts against the trim code, with an optional memory of the last decision."""

    def __init__(self, untrimmed, volts_per_code, memory=0.0):
        self.untrimmed, self.volts_per_code, self.memory = untrimmed, volts_per_code, memory
        self.previous = 0
        self.evaluations = []

    def trip(self, code, previous):
        # after a high decision the trip point moves up by the memory, as in the transistor slicer
        return self.untrimmed - self.volts_per_code * code + (self.memory if previous else 0.0)

    def evaluate(self, code, level):
        high = level > self.trip(code, self.previous)
        self.evaluations.append((code, level, int(high), True))
        self.previous = int(high)
        return high

    def share(self, code, level=0.0):
        return float(self.evaluate(code, level))


def first_edge(decide):
    codes = [code for code in range(-63, 64) if decide(code) >= 0.5]
    if not codes:
        return 0, "range_end"
    return codes[0], "ok"


# searches

@pytest.mark.parametrize("trip", [3.3e-3, -3.3e-3, 0.1e-3])
def test_trip_point_of_a_slicer_without_memory(trip):
    slicer = Slicer(trip, 1e-3)
    assert trip_point(lambda level: slicer.evaluate(0, level), 2e-3, 0.25e-3) == pytest.approx(trip, abs=0.13e-3)


@pytest.mark.parametrize("memory", [0.0, 0.2e-3, -0.2e-3])
@pytest.mark.parametrize("previous", [0, 1])
def test_alternation_passes_a_memory_below_half_the_resolution(memory, previous):
    slicer = Slicer(-2e-3, 1e-3, memory)
    slicer.previous = previous
    bracket = Bracket(0.0, 2e-3, 0.5e-3, -0.1, 0.1)
    bracket.run(lambda level: slicer.evaluate(0, level))
    count = len(slicer.evaluations)
    check_alternation(lambda level: slicer.evaluate(0, level), bracket.low, bracket.high, slicer.previous, 0.25e-3)
    assert [level for _, level, *_ in slicer.evaluations[count:]].count(bracket.low - 0.25e-3) == 2
    assert len(slicer.evaluations) == count + 4


@pytest.mark.parametrize("memory", [1.5e-3, -1.5e-3])
@pytest.mark.parametrize("previous", [0, 1])
def test_alternation_catches_a_memory_of_either_sign(memory, previous):
    slicer = Slicer(-2e-3, 1e-3, memory)
    slicer.previous = previous
    bracket = Bracket(0.0, 2e-3, 0.5e-3, -0.1, 0.1)
    bracket.run(lambda level: slicer.evaluate(0, level))
    with pytest.raises(SearchError, match="memory of more than 0.25 mV"):
        check_alternation(lambda level: slicer.evaluate(0, level), bracket.low, bracket.high, slicer.previous,
                          0.25e-3)


@pytest.mark.parametrize("untrimmed, edge, guess", [(10e-3, 7, 0), (-10e-3, -6, 0), (0.5e-3, 1, 1),
                                                   (10e-3, 7, 20)])
def test_shares_of_a_slicer_without_memory_step_once(untrimmed, edge, guess):
    slicer = Slicer(untrimmed, 1.5e-3)
    shares = code_shares(slicer.share, guess)
    assert (shares.low, shares.high) == (edge - 1, edge)
    assert [shares(code) for code in (-63, edge - 1, edge, 63)] == [0.0, 0.0, 1.0, 1.0]


def scripted(table):
    return lambda code: table.get(code, 0.0 if code < 0 else 1.0)


def test_a_share_out_of_order_next_to_the_step_is_kept():
    shares = code_shares(scripted({0: 0.5, 1: 0.0, -1: 0.0}), 0)
    assert (shares.low, shares.high) == (1, 2)
    assert shares(0) == 0.5


def test_a_reversed_trim_fails():
    with pytest.raises(SearchError, match="all decisions high"):
        code_shares(scripted({code: 1.0 if code < -8 else 0.0 if code > 0 else 0.5
                              for code in range(-63, 64)}), 0)


def test_code_search_is_limited_by_count():
    with pytest.raises(SearchError, match="codes"):
        code_shares(lambda code: 0.5, 0, limit=6)


def test_unmeasured_share_between_the_bounds_fails():
    shares = offset.Shares({3: 0.0, 6: 1.0}, 3, 6)
    with pytest.raises(ValueError):
        shares(4)
    with pytest.raises(ValueError):
        shares(64)


def test_search_that_never_changes_its_decision_fails():
    with pytest.raises(SearchError):
        trip_point(lambda level: True, 2e-3, 0.25e-3, limit=0.05)


@pytest.mark.parametrize("first, second", [((1e-3, True), (2e-3, False)), ((1e-3, False), (0.0, True))])
def test_decisions_against_monotonic_order_fail(first, second):
    bracket = Bracket(0.0, 1e-3, 0.25e-3, -0.1, 0.1)
    bracket.record(*first)
    with pytest.raises(SearchError):
        bracket.record(*second)


def test_search_is_limited_by_count():
    bracket = Bracket(0.0, 1e-9, 1e-12, -1.0, 1.0, limit=5)
    with pytest.raises(SearchError, match="5 evaluations"):
        bracket.run(lambda x: x > 0.5)


# reading the slicer and ngspice

def test_decision_follows_q_against_qb():
    assert decision(1.2, 0.0, 1.2) == (True, True)
    assert decision(0.0, 1.2, 1.2) == (False, True)
    assert decision(0.7, 0.5, 1.2) == (True, False)


@pytest.mark.parametrize("q, qb", [(math.nan, 0.0), (1.2, None), (0.6, 0.6), (5.0, 0.0)])
def test_garbled_slicer_outputs_fail(q, qb):
    with pytest.raises(SimulationError):
        decision(q, qb, 1.2)


def test_mostly_unresolved_decisions_fail():
    clocks = [(0, -6e-3, 1, 0, 1), (0, -10e-3, 0, 1, 1), (0, -8e-3, 0, 1, 1)]
    assert check_resolved(clocks) == 1
    with pytest.raises(SimulationError):
        check_resolved(clocks[:1] * 2 + clocks[1:2])


def test_a_paused_transient_is_no_failure():
    check_log((CASES / "offset_ngspice_pause.txt").read_text().splitlines())


@pytest.mark.parametrize("name", ["offset_ngspice_error.txt", "offset_ngspice_timestep.txt"])
def test_ngspice_failures_are_caught(name):
    with pytest.raises(SimulationError):
        check_log((CASES / name).read_text().splitlines())


# one sample

class FrontEnd:
    def __init__(self, slicer):
        self.slicer = slicer
        self.clocks = []

    @property
    def previous(self):
        return self.slicer.previous

    def evaluate(self, code, level):
        self.clocks.append((code, level))
        return self.slicer.evaluate(code, level)

    def share(self, code, level=0.0):
        return self.slicer.share(code, level)


def test_sample_residual_at_the_accepted_code():
    result = measure(FrontEnd(Slicer(9e-3, 1.5e-3)), first_edge)
    assert result.status == "ok"
    assert result.code == 6
    assert result.untrimmed == pytest.approx(9e-3, abs=1.01e-3)
    assert result.residual == pytest.approx(0.0, abs=0.26e-3)
    assert result.margin == pytest.approx(0.25e-3)
    assert result.worst_residual == pytest.approx(0.5e-3, abs=0.26e-3)
    assert result.memory_bound == pytest.approx(1.0e-3)


@pytest.mark.parametrize("untrimmed", [9.2e-3, -9.2e-3])
@pytest.mark.parametrize("memory", [0.6e-3, -0.6e-3, 1.2e-3, -1.2e-3])
def test_a_memory_is_bounded_and_widens_the_residual(untrimmed, memory):
    slicer = Slicer(untrimmed, 1.5e-3, memory)
    result = measure(FrontEnd(slicer), first_edge)
    trips = [slicer.trip(result.code, previous) for previous in (0, 1)]
    assert result.memory_bound >= abs(memory)
    assert result.worst_residual >= max(abs(trip) for trip in trips)
    assert result.worst_residual <= max(abs(trip) for trip in trips) + result.memory_bound


@pytest.mark.parametrize("memory", [5e-3, -5e-3])
def test_sample_with_a_large_memory_fails(memory):
    with pytest.raises(SearchError, match="memory"):
        measure(FrontEnd(Slicer(-9e-3, 1.5e-3, memory=memory)), first_edge)


def test_the_share_at_the_accepted_code_opens_the_residual_search():
    slicer = Slicer(8e-3, 1.5e-3)
    result = measure(FrontEnd(slicer), first_edge)
    assert result.code == 6
    assert result.residual == pytest.approx(-1e-3, abs=0.26e-3)
    assert [clock[:2] for clock in slicer.evaluations].count((6, 0.0)) == 1


def test_a_bracket_keeps_the_decisions_it_is_given():
    bracket = Bracket(0.0, 0.5e-3, 0.5e-3, -0.1, 0.1)
    evaluated = []

    def evaluate(level):
        evaluated.append(level)
        return level > -0.9e-3

    assert bracket.run(evaluate, [(0.0, True)]) == pytest.approx(-0.75e-3)
    assert 0.0 not in evaluated
    assert bracket.count == len(evaluated) + 1


class Disagreeing(FrontEnd):
    """Shares that step at code 6 while the slicer at code 6 trips at +2.5 mV."""

    def share(self, code, level=0.0):
        self.evaluate(code, level)
        return 1.0 if code >= 6 else 0.0

    def evaluate(self, code, level):
        self.clocks.append((code, level))
        return level > 2.5e-3 - 1.5e-3 * (code - 6)


def test_a_share_that_the_residual_search_contradicts_fails():
    with pytest.raises(SearchError, match="memory"):
        measure(Disagreeing(Slicer(8e-3, 1.5e-3)), first_edge)


def test_rejected_calibration_stops_before_the_residual():
    result = measure(FrontEnd(Slicer(9e-3, 1.5e-3)), lambda decide: (0, "rejected"))
    assert result.status == "rejected"
    assert result.residual is None


def test_accepted_code_out_of_range_is_a_fault():
    with pytest.raises(CalibrationFault):
        measure(FrontEnd(Slicer(9e-3, 1.5e-3)), lambda decide: (70, "ok"))


def test_report_prints_magnitudes(capsys):
    slicer = Slicer(-9e-3, 1.5e-3)
    result = measure(FrontEnd(slicer), first_edge)
    result.residual, result.window, result.margin = -1.25e-3, (-1.5e-3, -1.0e-3), 0.25e-3
    front_end = FrontEnd(slicer)
    front_end.cpu = 1.0
    front_end.transimpedance = 220.0
    offset.report(result, front_end, 0.5)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
                   and not line.startswith("#"))
    assert float(printed["residual_mv"]) == pytest.approx(1.75)
    assert float(printed["memory_bound_mv"]) == pytest.approx(1.0)
    assert float(printed["untrimmed_mv"]) == pytest.approx(9.0, abs=1.01)
    assert "memory_mv" not in printed
    assert int(printed["code"]) == -5


# the transistor front end without ngspice

class Library:
    """Stands in for libngspice: vectors by name, each a list of values."""

    def __init__(self, vectors):
        self.vectors = vectors

    def ngGet_Vec_Info(self, name):
        values = self.vectors.get(name.decode())
        if values is None:
            return None
        data = (ctypes.c_double * len(values))(*values)
        info = offset.VectorInfo(name, 0, 0, ctypes.cast(data, ctypes.POINTER(ctypes.c_double)), None,
                                 len(values))
        info.keep = data
        return ctypes.pointer(info)


def stopped_front_end(vectors):
    front_end = offset.FrontEnd.__new__(offset.FrontEnd)
    front_end.library = Library(vectors)
    front_end.corner = type("Corner", (), {"vdd": 1.2})()
    return front_end


def test_a_missing_vector_fails():
    with pytest.raises(SimulationError, match="no vector qb"):
        stopped_front_end({"q": [1.2]})._last("qb")


def test_an_empty_vector_fails():
    with pytest.raises(SimulationError):
        stopped_front_end({"q": []})._last("q")


def test_the_last_value_is_read():
    assert stopped_front_end({"q": [0.0, 0.3, 1.1]})._last("q") == pytest.approx(1.1)


def test_the_slicer_input_is_read_between_stored_points():
    front_end = stopped_front_end({"time": [0.0, 1e-9, 3e-9], "reference": [0.0, 0.2, 0.6]})
    assert front_end._at("reference", 2.5e-9) == pytest.approx(0.5)
    assert front_end._at("reference", 1e-9) == pytest.approx(0.2)
    assert front_end._at("reference", 0.25e-9) == pytest.approx(0.05)


def test_a_falling_input_is_read_with_its_sign():
    assert offset.interpolate([0.0, 2e-9], [0.6, -0.2], 0.5e-9) == pytest.approx(0.4)


@pytest.mark.parametrize("times, values, instant", [([0.0, 1e-9], [0.1, 0.2], 1.5e-9),
                                                    ([0.0, 1e-9], [0.1, 0.2], -1e-12),
                                                    ([0.0, 1e-9, 2e-9], [0.1, 0.2], 0.5e-9),
                                                    ([], [], 0.0),
                                                    ([0.0, 2e-9, 1e-9, 3e-9], [0.0, 0.1, 0.2, 0.3], 1.5e-9)])
def test_a_read_outside_or_on_garbled_points_fails(times, values, instant):
    with pytest.raises(SimulationError):
        offset.interpolate(times, values, instant)


class Clocked(offset.FrontEnd):
    """The front end's bookkeeping with a memoryless model slicer in place of the transient."""

    def __init__(self, trip):
        self.trip, self.cycle, self.code, self.level, self.previous = trip, 0, 0, 0.0, 0
        self.clocks, self.moves, self.slicer_input = [], [], 0.0

    def _set(self, code, level):
        self.moves.append((code, level))
        self.code, self.level = code, level

    def _advance(self):
        self.cycle += 1
        return self.level > self.trip - 1e-3 * self.code, True


class Paused(offset.FrontEnd):
    """The front end's clock loop with the transient replaced by a record of its stops."""

    def __init__(self):
        self.corner = type("Corner", (), {"vdd": 1.2})()
        self.cycle, self.cpu, self.change, self.transimpedance = 0, 0.0, None, 220.0
        self.inputs = offset.Source("iinput", 0.0)
        self.bits = [offset.Source(f"v{node}", 1.2) for node in offset.TRIM_NODES]
        self.stops, self.altered = [], []

    def _command(self, text):
        self.altered.append(text.split("[")[0])

    def _run_to(self, instant, latest):
        self.stops.append(instant)

    def _at(self, name, instant):
        return 0.0

    def _last(self, name):
        return {"q": 1.2, "qb": 0.0}[name]


def test_the_run_stops_where_the_inputs_change_and_at_the_read():
    front_end = Paused()
    front_end._set(0, 5e-3)
    front_end._advance()
    change = offset.CLOCK_RISE + offset.CHANGE_AFTER
    read = offset.CLOCK_RISE + offset.PERIOD + offset.READ_AFTER
    assert front_end.stops == pytest.approx([change, read])
    assert front_end.altered == ["alter @iinput"]


def test_an_unchanged_clock_stops_only_at_the_read():
    front_end = Paused()
    front_end._set(0, 0.0)
    front_end._advance()
    assert front_end.stops == pytest.approx([offset.CLOCK_RISE + offset.PERIOD + offset.READ_AFTER])
    assert front_end.altered == []


def test_each_evaluation_spends_one_clock():
    front_end = Clocked(trip=2e-3)
    assert front_end.evaluate(0, 3e-3) is True
    assert front_end.evaluate(5, -4e-3) is False
    assert front_end.moves == [(0, 3e-3), (5, -4e-3)]
    assert [clock[:3] for clock in front_end.clocks] == [(0, 3e-3, 1), (5, -4e-3, 0)]
    assert front_end.previous == 0


def test_a_share_is_one_clock_at_zero_input():
    front_end = Clocked(trip=2e-3)
    assert front_end.share(-3) == 0.0
    assert front_end.share(3) == 1.0
    assert front_end.cycle == 2


def test_the_clock_count_is_limited():
    front_end = Clocked(trip=2e-3)
    front_end.cycle = offset.MAX_CLOCKS - 1
    with pytest.raises(SearchError, match="clocks"):
        front_end.evaluate(0, 0.0)


def test_transimpedance_of_a_known_shift():
    assert offset.transimpedance(-0.010, 0.012, 1e-4) == pytest.approx(220.0)


@pytest.mark.parametrize("zero, shifted", [(0.012, -0.010), (0.0, 0.0), (0.0, 0.044), (0.0, float("nan"))])
def test_transimpedance_of_the_wrong_sign_or_size_fails(zero, shifted):
    with pytest.raises(SimulationError, match="transimpedance"):
        offset.transimpedance(zero, shifted, 1e-4)


def test_a_lost_preset_or_second_subcircuit_fails():
    for line in ("Warning: ic on non-existent node x1_m", "Warning: redefinition of .subckt rx_frontend"):
        with pytest.raises(SimulationError):
            check_log([line])
