import numpy as np
import pytest

from tramline.impedance import ImpedanceError, largest_impedance, main

FREQUENCY = np.logspace(6, 10, 201)


def parallel_rc(resistance, capacitance):
    return resistance / np.abs(1 + 2j * np.pi * FREQUENCY * resistance * capacitance)


def series_rl(resistance, inductance):
    return np.abs(resistance + 2j * np.pi * FREQUENCY * inductance)


def test_parallel_rc_peaks_at_the_low_edge():
    ohm, at = largest_impedance(FREQUENCY, parallel_rc(50, 1e-12))
    assert at == pytest.approx(10e6)
    assert ohm == pytest.approx(50 / abs(1 + 2j * np.pi * 10e6 * 50e-12), rel=1e-9)


def test_series_rl_peaks_at_the_high_edge():
    # 20 ohm and 5 nH give 37.2 ohm at 1 GHz, not the 20 ohm at dc nor 314 ohm at 10 GHz
    ohm, at = largest_impedance(FREQUENCY, series_rl(20, 5e-9))
    assert at == pytest.approx(1e9)
    assert ohm == pytest.approx(abs(20 + 2j * np.pi * 1e9 * 5e-9), rel=1e-9)


def test_peak_outside_the_band_is_left_out():
    magnitude = np.full(FREQUENCY.size, 30.0)
    magnitude[FREQUENCY < 9e6] = 200.0
    magnitude[FREQUENCY > 1.1e9] = 400.0
    magnitude[np.argmin(np.abs(FREQUENCY - 1e8))] = 45.0
    ohm, at = largest_impedance(FREQUENCY, magnitude)
    assert (ohm, at) == (45.0, pytest.approx(1e8))


@pytest.mark.parametrize("first, second", [(60.0, 30.0), (30.0, 60.0)])
def test_worst_of_two_peaks_in_either_order(first, second):
    magnitude = np.full(FREQUENCY.size, 10.0)
    low = np.argmin(np.abs(FREQUENCY - 3e7))
    high = np.argmin(np.abs(FREQUENCY - 5e8))
    magnitude[low], magnitude[high] = first, second
    ohm, at = largest_impedance(FREQUENCY, magnitude)
    assert ohm == 60.0
    assert at == pytest.approx(FREQUENCY[low] if first > second else FREQUENCY[high])


@pytest.mark.parametrize("frequency", [np.logspace(7.2, 10, 50), np.logspace(6, 8.5, 50)])
def test_sweep_short_of_the_band_fails(frequency):
    with pytest.raises(ImpedanceError):
        largest_impedance(frequency, np.ones(frequency.size))


def test_garbled_input_fails():
    with pytest.raises(ImpedanceError):
        largest_impedance(FREQUENCY, np.ones(FREQUENCY.size - 1))
    with pytest.raises(ImpedanceError):
        largest_impedance(FREQUENCY[::-1], np.ones(FREQUENCY.size))
    nan = np.ones(FREQUENCY.size)
    nan[50] = np.nan
    with pytest.raises(ImpedanceError):
        largest_impedance(FREQUENCY, nan)


def test_command_reads_the_deck_output(tmp_path, monkeypatch, capsys):
    rows = "\n".join(f" {f:.8e}  {z:.8e}" for f, z in zip(FREQUENCY, series_rl(20, 5e-9)))
    (tmp_path / "frontend_zin.txt").write_text(" frequency       zin\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 0
    assert "rin_ohm = 37.242" in capsys.readouterr().out


@pytest.mark.parametrize("text", [None, "", " time  zin\n 1e6 20\n 1e10 30\n", " frequency  zin\n 1e6 abc\n"])
def test_command_fails_on_missing_or_garbled_output(tmp_path, monkeypatch, text):
    if text is not None:
        (tmp_path / "frontend_zin.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
