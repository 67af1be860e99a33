"""Writes tests/cases/link_*.json, the link model's parameters entered by hand from the first
lane's figures, until the model writes them from block simulations."""

import json
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

UI = 500.0
STEP = 10.0
LENGTH = 4000.0
CASES = Path(__file__).resolve().parent.parent / "cases"

SOURCE = (
    "hand-entered case from the first lane's figures in the README and the datasheet "
    "(schematic): eye height at the TIA output, span and steps of the walked delay code, "
    "trim range, carry step and offset spread of the slicer. The pulse is a single pole "
    "fitted to the eye height, the neighbour pulse its derivative scaled to the crosstalk "
    "that the design review estimates, and latencies, decision instants and skews are "
    "estimates. To be regenerated from the model's block simulations."
)

# swing, eye height and crosstalk (mV), latencies (ps) and transmit offset (mV)
CORNERS = {
    "typ": dict(swing=500.0, eye=444.0, crosstalk=19.0, data_delay=120.0, clock_delay=700.0,
                decision=40.0, tx_offset=0.0, fine_step=6.6, boundary=15.4, alternate=15.4,
                trim=(0.9, 6.75, 126.8, 127.8), sigma=11.6 / 2.4, skew=6.0),
    "slow": dict(swing=480.0, eye=330.0, crosstalk=28.0, data_delay=170.0, clock_delay=950.0,
                 decision=60.0, tx_offset=33.0, fine_step=10.07, boundary=26.9, alternate=3.6,
                 trim=(0.9, 8.25, 145.8, 137.3), sigma=10.9 / 2.4, skew=8.0),
    "fast": dict(swing=560.0, eye=527.0, crosstalk=17.0, data_delay=95.0, clock_delay=550.0,
                 decision=30.0, tx_offset=-33.0, fine_step=4.41, boundary=14.2, alternate=14.2,
                 trim=(0.9, 6.75, 126.8, 127.8), sigma=12.4 / 2.4, skew=4.5),
}


def single_pole(time, delay, tau):
    shifted = np.clip(time - delay, 0.0, None)
    return 1.0 - np.exp(-shifted / tau)


def pulse(time, swing, delay, tau):
    return swing * (single_pole(time, delay, tau) - single_pole(time, delay + UI, tau))


def eye_height(values, swing):
    # worst one against worst zero at the best sampling instant, every other cursor adverse
    best = -np.inf
    for phase in np.arange(0.0, UI, STEP):
        taps = np.interp(phase + UI * np.arange(int(LENGTH // UI)), np.arange(len(values)) * STEP, values)
        main = taps.max()
        best = max(best, main - 2 * (taps.sum() - main))
    return best


def trim_curve(first, carry, positive_end, negative_end):
    def side(end):
        growth = (end - 62 * first - carry) / 1922.0
        shift = [0.0]
        for magnitude in range(63):
            shift.append(shift[-1] + (carry if magnitude == 31 else first + growth * magnitude))
        return shift
    positive, negative = side(positive_end), side(negative_end)
    return [round(negative[-code] if code < 0 else -positive[code], 3) for code in range(-63, 64)]


def delay_table(start, fine_step, boundary, alternate):
    delay, table = start, []
    for coarse in range(32):
        for fine in range(8):
            table.append(round(delay, 2))
            delay += fine_step if fine < 7 else (boundary if coarse % 2 == 0 else alternate)
    return table


def case(name, figures):
    time = np.arange(0.0, LENGTH, STEP)
    tau = brentq(lambda t: eye_height(pulse(time, figures["swing"], figures["data_delay"], t), figures["swing"])
                 - figures["eye"], 5.0, 400.0)
    values = pulse(time, figures["swing"], figures["data_delay"], tau)
    slope = np.gradient(values, STEP) * tau
    # both neighbours' worst sum at the victim's pulse peak equals the crosstalk
    at_peak = np.abs(slope[int(np.argmax(values)) % int(UI // STEP)::int(UI // STEP)]).sum()
    neighbour = slope * figures["crosstalk"] / (2 * at_peak)
    delays = delay_table(figures["clock_delay"], figures["fine_step"], figures["boundary"], figures["alternate"])
    tap = delays[8] - delays[0]
    fine = [round(figures["fine_step"] * code if code < 8 else tap + figures["fine_step"] * (code - 8), 2)
            for code in range(16)]
    return {
        "corner": name,
        "source": SOURCE,
        "ui_ps": UI,
        "pulse_step_ps": STEP,
        "pulse_mv": [round(v, 3) for v in values],
        "neighbour_mv": [round(v, 3) for v in neighbour],
        "zero_mv": round(-figures["swing"] / 2 + figures["tx_offset"], 3),
        "tx_offset_mv": figures["tx_offset"],
        "idle_mv": 0.0,
        "trim_mv": trim_curve(*figures["trim"]),
        "offset_sigma_mv": round(figures["sigma"], 2),
        "delay_ps": delays,
        "fine_ps": fine,
        "decision_ps": {"even": figures["decision"], "odd": figures["decision"]},
        "duty_ps": 0.3,
        "skew_ps": [round(figures["skew"] * bit / 15, 2) for bit in range(16)],
        "word_latency_bits": {"base": 3, "by_fine": [0] * 16},
        "noise_mv_rms": 1.0,
        "jitter_ps_rms": 2.0,
    }


if __name__ == "__main__":
    for name, figures in CORNERS.items():
        (CASES / f"link_{name}.json").write_text(json.dumps(case(name, figures), indent=1) + "\n")
