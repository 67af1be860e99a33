import re
import subprocess
from ctypes import c_double
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from pyibisami.ami.model import AMIModel, AMIModelInitializer
from pyibisami.ami.parser import parse_ami_file_contents

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "views" / "tram_line_rx.cpp"
NAMES = ("gain", "zero_hz", "pole1_hz", "pole2_hz")
GENERATOR = "python3 -m model.views"


def transfer_of(values, frequency):
    if isinstance(values, dict):
        values = [values[name] for name in NAMES]
    gain, zero_hz, pole1_hz, pole2_hz = values
    s = 2j * np.pi * np.asarray(frequency)
    return gain * (1 + s / (2 * np.pi * zero_hz)) / ((1 + s / (2 * np.pi * pole1_hz)) * (1 + s / (2 * np.pi * pole2_hz)))


def fit_transfer(frequency, transfer, top=8e9, flat=100e6):
    """Gain, zero and two poles that best fit a measured transfer up to top, on a relative error.

    The gain is the transfer at flat, above the replica's slow settling and below the line's poles.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    keep = (frequency > 0) & (frequency <= top)
    if np.count_nonzero(keep) < 8 or not np.all(np.isfinite(transfer[keep])):
        raise ValueError("too few finite points to fit the transfer")
    f, h = frequency[keep], transfer[keep]
    gain = float(np.real(h[np.argmin(np.abs(f - flat))]))
    if gain <= 0:
        raise ValueError("the transfer's low-frequency gain must be positive")

    def residual(logs):
        model = transfer_of([gain, *np.exp(logs)], f)
        error = (model - h) / np.abs(h)
        return np.concatenate([error.real, error.imag])

    start = np.log([5e9, 2e9, 8e9])
    fit = least_squares(residual, start, bounds=(np.log(1e7), np.log(1e12)))
    values = [gain, *np.exp(fit.x)]
    worst = float(np.max(np.abs((transfer_of(values, f) - h) / h)))
    return dict(zip(NAMES, values)), worst


def filtered(values, pulse, step, padding=4096):
    """A pulse passed through the fitted transfer, by FFT over a zero-padded record."""
    pulse = np.asarray(pulse, dtype=float)
    count = max(padding, 2 * pulse.size)
    frequency = np.fft.rfftfreq(count, step)
    spectrum = np.fft.rfft(np.concatenate([pulse, np.zeros(count - pulse.size)]))
    return np.fft.irfft(spectrum * transfer_of(values, frequency), count)[:pulse.size]


def fit_pulse(pad, slicer, step, start):
    """Gain, zero and two poles that carry the pad-voltage pulse into the slicer-input pulse.

    start holds the small-signal fit; the fit is made on the pulses themselves so that the tia's
    gain is the one at the signal's own amplitude. Returns the values and the largest difference
    in % of the slicer pulse's peak.
    """
    pad = np.asarray(pad, dtype=float)
    slicer = np.asarray(slicer, dtype=float)
    if pad.size != slicer.size or pad.size < 16 or not np.max(np.abs(slicer)) > 0:
        raise ValueError("the pulses must be equally long and the slicer pulse must move")

    def residual(logs):
        return filtered(np.exp(logs), pad, step) - slicer

    guess = np.log([start[name] for name in NAMES])
    fit = least_squares(residual, guess, bounds=(np.log([1e-2, 1e7, 1e7, 1e7]), np.log([1e3, 1e12, 1e12, 1e12])))
    values = dict(zip(NAMES, np.exp(fit.x).tolist()))
    worst = float(100 * np.max(np.abs(residual(fit.x))) / np.max(np.abs(slicer)))
    return values, worst


def ami_text(corners, description):
    """The .ami parameter file. corners maps typ, min and max to fitted values; a single corner
    gives a plain value."""
    lines = ["(tram_line_rx",
             f'    (Description "{description}")',
             "    (Reserved_Parameters",
             '        (AMI_Version (Usage Info) (Type String) (Value "7.0") (Description "AMI version"))',
             "        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)"
             ' (Description "AMI_Init applies the tia to the impulse response"))',
             "        (GetWave_Exists (Usage Info) (Type Boolean) (Value False)"
             ' (Description "no AMI_GetWave"))',
             "    )",
             "    (Model_Specific"]
    for name in NAMES:
        if set(corners) == {"typ", "min", "max"}:
            values = " ".join(f"{corners[column][name]:.6g}" for column in ("typ", "min", "max"))
            form = f"(Format Corner {values})"
        else:
            (only,) = corners.values()
            form = f"(Value {only[name]:.6g})"
        lines.append(f'        ({name} (Usage In) (Type Float) {form} (Description "tia {name}"))')
    lines += ["    )", ")", ""]
    return "\n".join(lines)


def check_ami(text):
    errors, warnings, root, description, reserved, specific = parse_ami_file_contents(text)
    if errors:
        raise ValueError("AMI parser: " + "; ".join(errors))
    missing = [name for name in NAMES if name not in specific]
    if root != "tram_line_rx" or missing:
        raise ValueError(f"AMI parser: root {root!r}, missing {missing}")
    return specific


def build(directory):
    """Compile the receiver into directory with g++; return the shared object's path."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    output = directory / "tram_line_rx.so"
    # -march=native is left out on purpose: gcc 12 miscompiles under it on some hosts
    command = ["g++", "-O2", "-std=c++17", "-shared", "-fPIC", "-Wall", "-o", str(output), str(SOURCE)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise RuntimeError(f"g++ failed: {result.stderr.strip()}")
    return output


def run(library, values, rows, sample_interval, bit_time):
    """Run AMI_Init through pyibis-ami on impulse responses (V a sample), the victim's first.

    Returns the rows as the receiver leaves them.
    """
    rows = [np.asarray(row, dtype=float) for row in rows]
    if not rows or len({row.size for row in rows}) != 1:
        raise ValueError("the impulse responses must be equally long")
    model = AMIModel(str(library))
    parameters = {"root_name": "tram_line_rx", **{name: float(values[name]) for name in NAMES}}
    initializer = AMIModelInitializer(parameters, bit_time=c_double(bit_time),
                                      sample_interval=c_double(sample_interval))
    initializer.channel_response = np.concatenate(rows)
    initializer.row_size = rows[0].size
    initializer.num_aggressors = len(rows) - 1
    model.initialize(initializer)
    message = model.msg.decode() if isinstance(model.msg, bytes) else str(model.msg)
    if "applied" not in message:
        raise RuntimeError(f"AMI_Init refused: {message}")
    if abs(reported_bit_time(message) - bit_time) > 0.01e-12:
        raise RuntimeError(f"AMI_Init read another bit time: {message}")
    result = np.array(model.initOut, dtype=float).reshape(len(rows), rows[0].size)
    return result


def reported_bit_time(message):
    """Bit time (s) that AMI_Init states in its message, in ps."""
    found = re.findall(r"bit time (\d+(?:\.\d+)?) ps\b", message)
    if len(found) != 1:
        raise RuntimeError(f"AMI_Init message gives no bit time in ps: {message!r}")
    return float(found[0]) * 1e-12


def impulse_from_pulse(pulse, samples_per_ui):
    """Impulse response (V a sample) of the system whose one-UI pulse response is pulse."""
    pulse = np.asarray(pulse, dtype=float)
    step = np.zeros(pulse.size)
    for start in range(0, pulse.size, samples_per_ui):
        step[start:] += pulse[:pulse.size - start]
    return np.diff(step, prepend=0.0)


def pulse_from_impulse(impulse, samples_per_ui):
    step = np.cumsum(impulse)
    delayed = np.concatenate([np.zeros(samples_per_ui), step[:-samples_per_ui]])
    return step - delayed
