import numpy as np
import skrf

Z0 = 50.0
PORT_NAMES = ["a near", "v near", "b near", "a far", "v far", "b far"]


def network(frequency, s, name="interposer"):
    """scikit-rf network of the six-port S-parameters; the first frequency stands for dc."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[0] != frequency.size or s.shape[1] != s.shape[2]:
        raise ValueError(f"S-parameters of shape {s.shape} do not fit {frequency.size} frequencies")
    if not np.all(np.isfinite(s)):
        raise ValueError("S-parameters hold NaN or infinite values")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must increase")
    result = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=name)
    if s.shape[1] == len(PORT_NAMES):
        result.port_names = list(PORT_NAMES)
    return result


def uniform_step(frequency):
    """The spacing of a grid that starts at (or next to) dc and steps evenly."""
    frequency = np.asarray(frequency, dtype=float)
    steps = np.diff(frequency)
    step = (frequency[-1] - frequency[0]) / (frequency.size - 1)
    if frequency[0] > 0.01 * step or np.max(np.abs(steps - step)) > 1e-6 * step:
        raise ValueError("an FFT needs frequencies evenly spaced from dc")
    return step


def response(frequency, transfer, time, source):
    """Output of a transfer function for a source waveform, by FFT.

    transfer is the ratio of output to source at each frequency of an even grid from dc. source is
    sampled at time and held at its last value's start level (zero) outside it. Returns the output at
    the same instants.
    """
    step = uniform_step(frequency)
    count = 2 * (len(frequency) - 1)
    dt = 1 / (count * step)
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    if time.size != source.size or time.size < 2:
        raise ValueError("source and time must be of equal length")
    if time[-1] - time[0] > count * dt / 2:
        raise ValueError("the record is longer than half the FFT window; use a finer frequency step")
    grid = time[0] + np.arange(count) * dt
    sampled = np.interp(grid, time, source, left=source[0], right=source[-1])
    # the window wraps, so the source must return to its first level within it
    spectrum = np.fft.rfft(sampled - source[0])
    output = np.fft.irfft(spectrum * np.asarray(transfer), n=count)
    dc = np.real(transfer[0]) * source[0]
    return np.interp(time, grid, output + dc)


def pulse_agreement(frequency, s21, time, source, far):
    """Largest difference between the simulated far end and the FFT of S21, in % of the far-end peak.

    A source of E volts behind Z0 into a matched port gives E/2 at the port, so the far end is
    S21 E/2.
    """
    predicted = response(frequency, 0.5 * np.asarray(s21), time, source)
    far = np.asarray(far, dtype=float)
    peak = np.max(np.abs(far))
    if not peak > 0:
        raise ValueError("the far end never moves")
    return float(100 * np.max(np.abs(predicted - far)) / peak), predicted


def loss_db(net, at=1e9, port_from=1, port_to=4):
    """Insertion loss of the network at one frequency, in dB."""
    index = int(np.argmin(np.abs(net.f - at)))
    return float(-20 * np.log10(np.abs(net.s[index, port_to, port_from])))
