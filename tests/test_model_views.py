import numpy as np
import pytest

from model import ami, ibis

UI = 500e-12


def corner(vdd=1.2):
    """Tables of a linear 200 ohm driver, diodes beyond the rails and a 40 ohm receiver at 0.6 V."""
    voltage = np.linspace(-1.4, 2.6, 201)
    diode = np.where(voltage < -0.5, (voltage + 0.5) / 10, 0) + np.where(voltage > vdd + 0.5,
                                                                        (voltage - vdd - 0.5) / 10, 0)
    currents = {"voltage": voltage, "off": diode, "up": diode - (vdd - voltage) / 200,
                "down": diode + voltage / 200, "rx": diode + (voltage - 0.6) / 40}
    time = np.arange(0, 5.5e-9, 1e-12)
    ground = np.where(time > 0.55e-9, 0.24 * (1 - np.exp(-(time - 0.55e-9) / 40e-12)), 0)
    ground = np.where(time > 3.05e-9, ground[np.searchsorted(time, 3.05e-9)] *
                      np.exp(-(time - 3.05e-9) / 40e-12), ground)
    vt = {"time": time, "ground": ground, "supply": vdd - 0.24 + ground, "rise_at": 0.53e-9, "fall_at": 3.03e-9}
    return ibis.corner_tables("typ", vdd, 25, currents, vt, {"c_tx": 100e-15, "c_rx": 240e-15}, (0.598, 0.602),
                              "schematic")


def test_tables_hold_the_driver_resistance():
    tables = corner()
    at = int(np.argmin(np.abs(ibis.VOLTAGES - 0.6)))
    volts = ibis.VOLTAGES[at]
    assert tables["iv"]["pulldown"][at] == pytest.approx(volts / 200, rel=1e-3)
    # the pull-up is tabulated against vdd less the pad, and sources current out of the pin
    assert tables["iv"]["pullup"][at] == pytest.approx(-volts / 200, rel=1e-3)
    assert tables["iv"]["receiver"][at] == pytest.approx((volts - 0.6) / 40, rel=1e-3)
    swing, time = tables["ramp"]["rising"]
    assert swing == pytest.approx(0.6 * 0.24, rel=0.02)
    assert time == pytest.approx(40e-12 * np.log(4), rel=0.05)


def test_ibis_of_three_corners_parses():
    text = ibis.write_ibis({"typ": corner(), "slow": corner(1.14), "fast": corner(1.26)}, "tram_line.ibs", "test")
    contents = ibis.check_ibis(text)
    assert set(contents["models"]) == {"tram_line_tx", "tram_line_rx"}


def test_ibis_names_its_front_end_and_receiver_c_comp():
    corners = {"typ": corner(), "slow": corner(1.14), "fast": corner(1.26)}
    text = ibis.write_ibis(corners, "tram_line.ibs", "test")
    assert "Simulated on the schematic." in text
    receiver = text[text.index("[Model]  tram_line_rx"):]
    assert receiver.splitlines()[4].split() == ["C_comp", "2.4e-13", "2.4e-13", "2.4e-13"]
    corners["slow"]["front_end"] = "extracted front end"
    with pytest.raises(ValueError, match="different front ends"):
        ibis.write_ibis(corners, "tram_line.ibs", "test")


def test_ibis_of_one_corner_parses():
    ibis.check_ibis(ibis.write_ibis({"typ": corner()}, "tram_line_typ.ibs", "test"))


def test_garbled_ibis_fails():
    text = ibis.write_ibis({"typ": corner()}, "tram_line_typ.ibs", "test")
    with pytest.raises(ValueError):
        ibis.check_ibis(text.replace("Model_type   3-state", "Model_type   tristate"))
    with pytest.raises(ValueError):
        ibis.check_ibis(text.replace("[Model]  tram_line_rx", "[Model]  other_name"))
    with pytest.raises(ValueError):
        ibis.iv_tables(np.linspace(0, 1, 10), {name: np.zeros(10) for name in ("up", "down", "off", "rx")}, 1.2)


def test_fit_recovers_a_known_transfer():
    frequency = np.logspace(6, 10.3, 120)
    values = {"gain": 4.0, "zero_hz": 2e9, "pole1_hz": 3e9, "pole2_hz": 9e9}
    fit, worst = ami.fit_transfer(frequency, ami.transfer_of(list(values.values()), frequency))
    assert worst < 0.01
    for name in values:
        assert fit[name] == pytest.approx(values[name], rel=0.02)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return ami.build(tmp_path_factory.mktemp("ami"))


def test_ami_file_parses_and_garbled_fails():
    values = {"gain": 4.0, "zero_hz": 2e9, "pole1_hz": 3e9, "pole2_hz": 9e9}
    ami.check_ami(ami.ami_text({"typ": values, "min": values, "max": values}, "test"))
    ami.check_ami(ami.ami_text({"typ": values}, "test"))
    with pytest.raises((ValueError, RuntimeError)):
        ami.check_ami(ami.ami_text({"typ": values}, "test").replace("(Reserved_Parameters", "(Reserved"))


def test_ami_receiver_applies_gain_and_poles(library):
    step = 10e-12
    per_ui = int(UI / step)
    values = {"gain": 4.0, "zero_hz": 1e12, "pole1_hz": 1e12, "pole2_hz": 1e9}
    impulse = np.zeros(400)
    impulse[10] = 1.0
    victim, aggressor = ami.run(library, values, [impulse, 0.5 * impulse], step, UI)
    settled = np.cumsum(victim)
    assert settled[-1] == pytest.approx(4.0, rel=1e-3)
    # one pole at 1 GHz reaches 1 - 1/e of its final value after 159 ps
    assert np.interp(1 - np.exp(-1), settled / 4.0, np.arange(400) * step) - 10 * step == pytest.approx(
        159e-12, abs=6e-12)
    assert np.cumsum(aggressor)[-1] == pytest.approx(2.0, rel=1e-3)
    # a pulse survives the impulse round trip
    pulse = np.zeros(400)
    pulse[20:20 + per_ui] = 1.0
    assert ami.pulse_from_impulse(ami.impulse_from_pulse(pulse, per_ui), per_ui) == pytest.approx(pulse)


@pytest.mark.parametrize("bit_time", [500e-12, 250e-12])
def test_ami_receiver_states_its_bit_time_in_ps(library, bit_time):
    impulse = np.zeros(200)
    impulse[10] = 1.0
    values = {"gain": 4.0, "zero_hz": 1e12, "pole1_hz": 1e12, "pole2_hz": 1e9}
    ami.run(library, values, [impulse], 10e-12, bit_time)
    assert ami.reported_bit_time(f"tram_line_rx: tia transfer applied, bit time {bit_time * 1e12:.3f} ps") \
        == pytest.approx(bit_time, abs=1e-16)


@pytest.mark.parametrize("message", ["tram_line_rx: tia transfer applied, bit time 0.000000",
                                     "tram_line_rx: tia transfer applied, bit time 5e-10",
                                     "tram_line_rx: tia transfer applied", ""])
def test_message_without_bit_time_in_ps_fails(message):
    with pytest.raises(RuntimeError):
        ami.reported_bit_time(message)


def test_ami_receiver_refuses_missing_parameters(library):
    with pytest.raises(RuntimeError):
        ami.run(library, {"gain": 4.0, "zero_hz": 1e9, "pole1_hz": -1.0, "pole2_hz": 1e9}, [np.ones(100)],
                10e-12, UI)
    with pytest.raises(OSError):
        ami.run(library.parent / "missing.so", {"gain": 1.0, "zero_hz": 1.0, "pole1_hz": 1.0, "pole2_hz": 1.0},
                [np.ones(100)], 10e-12, UI)


def test_pulse_fit_recovers_a_known_transfer():
    step = 10e-12
    values = {"gain": 4.5, "zero_hz": 2e9, "pole1_hz": 2.8e9, "pole2_hz": 6e9}
    time = np.arange(700) * step
    pad = np.exp(-((time - 0.6e-9) / 0.2e-9) ** 2)
    slicer = ami.filtered(values, pad, step)
    start = {"gain": 5.5, "zero_hz": 3e9, "pole1_hz": 3e9, "pole2_hz": 4e9}
    fit, worst = ami.fit_pulse(pad, slicer, step, start)
    assert worst < 0.5
    assert fit["gain"] == pytest.approx(4.5, rel=0.01)
    with pytest.raises(ValueError):
        ami.fit_pulse(pad[:-1], slicer, step, start)


def test_eye_figures_from_the_bench_files(tmp_path, library):
    import json
    from model import bench, parameters
    from test_model_parameters import valid

    step = 10e-12
    pulse = np.zeros(700)
    pulse[50:100] = 400.0
    pulse[100:150] = 40.0
    neighbour = np.zeros(700)
    neighbour[50:100] = 10.0
    data = valid()
    data.update(pulse_mv=pulse.tolist(), neighbour_mv=neighbour.tolist())
    parameters.write(data, tmp_path / "link_typ.json")
    # a flat receiver of gain 2 on pad pulses of half the size gives the same eye
    flat = {"gain": 2.0, "zero_hz": 1e12, "pole1_hz": 1e12, "pole2_hz": 1e12}
    pads = [pulse * 1e-3 / 2, neighbour * 1e-3 / 2, neighbour * 1e-3 / 2]
    (tmp_path / "ami_typ.json").write_text(json.dumps({"fit": flat, "pad_pulses": [p.tolist() for p in pads]}))
    (tmp_path / "tram_line_rx.so").symlink_to(library)
    figures = bench.eyes_from_files(tmp_path, "typ")
    assert figures["stat"][0] == pytest.approx(400 - 40 - 2 * 10, abs=0.5)
    assert figures["ami"][0] == pytest.approx(figures["stat"][0], rel=0.02)
    assert figures["ami"][1] == pytest.approx(figures["stat"][1], abs=0.03)
    (tmp_path / "ami_typ.json").unlink()
    with pytest.raises(OSError):
        bench.eyes_from_files(tmp_path, "typ")
