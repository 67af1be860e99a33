import shutil
from pathlib import Path

import pytest

from tramline.spice import SimulationError, run_deck

CASES = Path(__file__).parent / "cases"


def run_case(tmp_path, case):
    shutil.copy(CASES / f"{case}.sp", tmp_path)
    return run_deck(tmp_path, case)


def test_clean_deck_runs(tmp_path):
    log = run_case(tmp_path, "deck_clean")
    assert "No. of Data Rows" in log


@pytest.mark.parametrize("case, message", [("deck_ic_missing", "x1_m"),
                                           ("deck_nodeset_missing", "x2.m"),
                                           ("deck_subckt_twice", "cell")])
def test_deck_that_ngspice_only_warns_on_fails(tmp_path, case, message):
    with pytest.raises(SimulationError, match=message):
        run_case(tmp_path, case)


def test_missing_deck_fails(tmp_path):
    with pytest.raises((SimulationError, FileNotFoundError)):
        run_deck(tmp_path, "no_such_deck")
