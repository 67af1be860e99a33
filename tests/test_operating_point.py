import pytest

from tramline.spice import SimulationError, printed_voltages

LOG = """Circuit: tram-line front-end bias at slow
v(in) = 6.029190e-01
v(xtia.pg) = 4.155300e-01
"""


def test_voltages_read_by_node():
    values = printed_voltages(LOG, ["xtia.pg", "in"])
    assert values == {"xtia.pg": pytest.approx(0.41553), "in": pytest.approx(0.602919)}


def test_missing_or_garbled_voltage_fails():
    with pytest.raises(SimulationError):
        printed_voltages(LOG, ["ref"])
    with pytest.raises(SimulationError):
        printed_voltages(LOG + "v(in) = 6.1e-01\n", ["in"])
    with pytest.raises(ValueError):
        printed_voltages("v(in) = six\n", ["in"])
