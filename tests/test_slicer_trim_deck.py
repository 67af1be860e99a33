import re
from pathlib import Path

import pytest

from tramline.spice import SimulationError, run_deck

DECK = Path(__file__).resolve().parent.parent / "benches" / "slicer_trim.sp"


def control_section():
    text = DECK.read_text()
    start = text.index(".control")
    end = text.index(".endc") + len(".endc")
    return text[start:end]


def stand_in(positive_trip, negative_trip, outputs="q qb"):
    """An ideal comparator whose trip point at codes +63 and -63 is given in volts."""
    q, qb = outputs.split()
    bits = " + ".join(f"{2 ** k}*(v(s{k}b) < 0.6)" for k in range(6))
    return f"""stand-in slicer with known trip points
.param vdd=1.2
.csparam supply = {{vdd}}
vsupply vdd 0 {{vdd}}
vinp inp_held 0 dc 0.6
vinn inn_base 0 dc 0.6
vshift_p inp inp_held dc 0
vshift_n inn inn_base dc 0
{chr(10).join(f"vs{k} s{k}b 0 dc {{vdd}}" for k in range(7))}
bcode code 0 v = (v(s6b) < 0.6 ? 1 : -1)*({bits})
btrip trip 0 v = v(code) > 0 ? {positive_trip}*v(code)/63 : {negative_trip}*v(code)/(-63)
bq {q} 0 v = v(inp) - v(inn) > v(trip) ? 1.2 : 0
bqb {qb} 0 v = v(inp) - v(inn) > v(trip) ? 0 : 1.2
rq {q} 0 1meg
rqb {qb} 0 1meg
{control_section()}
.end
"""


def run_stand_in(tmp_path, text):
    (tmp_path / "trim.sp").write_text(text)
    log = run_deck(tmp_path, "trim")
    return {name: float(value) for name, value in re.findall(r"^(trim_\w+_mv) = (\S+)$", log, re.M)}


@pytest.mark.parametrize("positive_trip, negative_trip, trim_pos, trim_neg", [
    (-0.1016, 0.0838, 101.75, 83.75),
    (-0.0838, 0.1016, 83.75, 101.75),
])
def test_trim_range_of_known_trip_points(tmp_path, positive_trip, negative_trip, trim_pos, trim_neg):
    figures = run_stand_in(tmp_path, stand_in(positive_trip, negative_trip))
    assert figures == {"trim_pos_mv": pytest.approx(trim_pos, abs=1e-6),
                       "trim_neg_mv": pytest.approx(trim_neg, abs=1e-6)}


def test_trim_that_works_backwards_reads_negative(tmp_path):
    figures = run_stand_in(tmp_path, stand_in(0.0838, -0.1016))
    assert figures["trim_pos_mv"] == pytest.approx(-83.75, abs=1e-6)
    assert figures["trim_neg_mv"] == pytest.approx(-101.75, abs=1e-6)


def test_missing_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        run_stand_in(tmp_path, stand_in(-0.1016, 0.0838, outputs="q_other qb"))
