import numpy as np
import pytest

from model import channel

UI = 500e-12


def shunt_rc(frequency, capacitance):
    """S-parameters of a shunt capacitor between two 50 ohm ports."""
    y = 2j * np.pi * frequency * capacitance * channel.Z0
    s11 = -y / (2 + y)
    s21 = 2 / (2 + y)
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = s11
    s[:, 0, 1] = s[:, 1, 0] = s21
    return s


def test_fft_of_s21_gives_the_rc_pulse():
    # a shunt C seen from 50 ohm at both ends is a low pass of tau = 25 ohm C
    capacitance = 4e-12
    tau = 25 * capacitance
    frequency = np.linspace(0, 100e9, 5001)
    frequency[0] = 1.0
    s = shunt_rc(frequency, capacitance)
    edge = 30e-12
    time = np.arange(0, 6e-9, 1e-12)

    def ramp(start, response):
        t = np.clip(time - start, 0, None)
        if response:
            return (t - tau * (1 - np.exp(-t / tau))) / edge
        return t / edge

    def pulse(response):
        return (ramp(1e-9, response) - ramp(1e-9 + edge, response)
                - ramp(1e-9 + UI, response) + ramp(1e-9 + UI + edge, response))

    source = pulse(False)
    far = 0.5 * pulse(True)
    error, predicted = channel.pulse_agreement(frequency, s[:, 1, 0], time, source, far)
    assert error < 0.5
    assert np.max(predicted) == pytest.approx(np.max(far), rel=0.01)
    # a factor of 2 or a swapped port shows
    assert channel.pulse_agreement(frequency, 2 * s[:, 1, 0], time, source, far)[0] > 50
    assert channel.pulse_agreement(frequency, s[:, 0, 0], time, source, far)[0] > 50


def test_network_and_loss():
    frequency = np.linspace(0, 10e9, 101)
    frequency[0] = 1.0
    net = channel.network(frequency, shunt_rc(frequency, 1e-12))
    expected = -20 * np.log10(abs(2 / (2 + 2j * np.pi * 1e9 * 1e-12 * 50)))
    assert channel.loss_db(net, 1e9, 0, 1) == pytest.approx(expected, rel=1e-6)


def test_garbled_inputs_fail():
    frequency = np.linspace(0, 10e9, 101)
    frequency[0] = 1.0
    s = shunt_rc(frequency, 1e-12)
    with pytest.raises(ValueError):
        channel.network(frequency[:-1], s)
    bad = s.copy()
    bad[3, 0, 0] = np.nan
    with pytest.raises(ValueError):
        channel.network(frequency, bad)
    uneven = frequency.copy()
    uneven[50] += 1e7
    with pytest.raises(ValueError):
        channel.response(uneven, s[:, 1, 0], np.arange(10) * 1e-11, np.ones(10))
