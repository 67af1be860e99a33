import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import ami, benches, channel, ibis, parameters, stateye, trim
from tramline import cpu
from tramline.eye import eye as measure_eye
from tramline.spice import SimulationError
from tramline.stimulus import UI
from tramline.timing import crossings

NOISE_MV_RMS = 1.0
JITTER_PS_RMS = 2.0
OFFSET_SIGMA_MV = 15.0
SLICER_SENSITIVITY = 10e-3
# the clk_250 edge nearest bit-clock edge m captures the decisions of edges m-9 to m-6
WORD_LATENCY_EDGES = 9


@dataclass
class Measured:
    """Everything the model takes from the corner's transistor benches."""
    corner: str
    parameters: dict
    pad_pulses: list
    fit: dict
    clock_front: dict


def first_edge_after(edges, instants, period):
    """Delay from each instant to the first edge after it, which must come within one period."""
    edges = np.asarray(edges)
    delays = []
    for instant in instants:
        later = edges[edges > instant]
        if later.size == 0 or later[0] - instant >= period:
            continue
        delays.append(later[0] - instant)
    if not delays:
        raise SimulationError("no edge follows its cause within a period")
    return np.asarray(delays)


def clock_latency(waves, vdd, vdd_tx, start, period=2 * UI):
    """Even slicer clock edge after the clock driver's rising input edge, stage by stage.

    The tia inverts the forwarded clock, so the slicer's rising edge descends from the driver's
    falling input edge one UI after the rising one. The path is longer than a clock period, so it
    is followed through the squared clock and the coarse delay's output, each stage shorter than
    a period.
    """
    time = waves["time"]
    total = UI
    hops = benches.CLOCK_HOPS
    for (source, source_edge), (target, target_edge) in zip(hops, hops[1:]):
        before = crossings(time, waves[source], vdd_tx / 2 if source == "v(cin)" else vdd / 2, source_edge)
        after = crossings(time, waves[target], vdd / 2, target_edge)
        before = before[(before > start) & (before < time[-1] - period)]
        total += float(np.median(first_edge_after(after, before, period)))
    return total


def edge_delays(time, reference, nodes, level, start, rising=True, period=2 * UI, reach=None):
    """Delay of each node's edge after the reference's rising edge, following the nodes in order.

    Each node's edge is the first after the previous node's, so a chain longer than a period
    unwraps itself as long as each step is shorter than one.
    """
    origin = crossings(time, reference, level, +1)
    origin = origin[(origin > start) & (origin < time[-1] - (reach or period))]
    if origin.size == 0:
        raise SimulationError("no reference edge in the delay run")
    delays = []
    for instant in origin[:1]:
        previous = instant
        row = []
        for node in nodes:
            edges = crossings(time, node, level, +1 if rising else -1)
            later = edges[edges > previous]
            if later.size == 0 or later[0] - previous >= period:
                raise SimulationError("a delay stage took longer than a clock period")
            previous = later[0]
            row.append(previous - instant)
        delays.append(row)
    return np.mean(delays, axis=0)


def delay_tables(line, copies, vdd, taps=32):
    """Tap, fine and spine tables from the line's run and the run of the delay_fine copies."""
    start = 0.4e-9
    last_tap = [line[f"v(xcoarse.u{tap})"] for tap in range(taps)]
    taps_s = edge_delays(line["time"], line["v(clock_in)"], last_tap, vdd / 2, start, rising=False,
                         reach=3.9e-9)
    time = copies["time"]
    fine = np.array([edge_delays(time, copies["v(lumped)"], [copies[f"v(fine{code}_clk)"]], vdd / 2, start)[0]
                     for code in range(16)])
    spine = np.array([edge_delays(time, copies["v(spine0)"], [copies[f"v(spine{bit + 1})"]], vdd / 2, start)[0]
                      for bit in range(benches.SPINE_BITS)])
    return taps_s - taps_s[0], fine - fine[0], spine - spine[-1]


def slicer_timing(aperture_waves, instants, corner):
    latency = clock_latency(aperture_waves, corner.vdd, corner.vdd_tx, 2e-9 + 10 * UI)
    even = instants["even"]["edges"]
    odd = instants["odd"]["edges"]
    spacing = first_edge_after(odd, even, 2 * UI)
    duty = float(np.mean(spacing) - UI)
    return latency, duty, {side: float(instants[side]["offset"]) for side in ("even", "odd")}


def data_figures(plan, waves, corner):
    """Pulse responses, steady levels and the PRBS eye centre of the data-path run."""
    time = waves["time"]
    signal = waves["v(ref)"] - waves["v(tia_out)"]
    pad = waves["v(pad_rx)"]
    din = crossings(time, waves["v(din)"], corner.vdd_tx / 2, +1)
    pulse_edge = din[np.argmin(np.abs(din - plan.victim_at))]
    if abs(pulse_edge - plan.victim_at) > 100e-12:
        raise SimulationError("no driver input edge at the victim's pulse")
    shift = pulse_edge - plan.victim_at
    length = int(round(benches.PULSE_SPAN_UI * UI / benches.PULSE_STEP))
    offsets = np.arange(length) * benches.PULSE_STEP

    def level(values, at):
        window = (time > at - 1.5 * UI) & (time < at - 0.5 * UI)
        return float(np.mean(values[window]))

    def pulse(values, at):
        # the run's levels still creep by about 1 mV in 7 ns after the PRBS part, so the baseline is
        # a line fitted over the 2.5 UI before the pulse, not a constant
        window = (time > at - 3 * UI) & (time < at - 0.5 * UI)
        slope, intercept = np.polyfit(time[window] - at, values[window], 1)
        return np.interp(at + offsets, time, values) - (intercept + slope * offsets)

    victim, neighbour_a, neighbour_b = (pulse(signal, t + shift) for t in (plan.victim_at, plan.a_at, plan.b_at))
    pad_pulses = [pulse(pad, t + shift) for t in (plan.victim_at, plan.a_at, plan.b_at)]
    zero = level(signal, plan.victim_at + shift)
    idle = float(np.mean(signal[time > plan.stop - 2 * UI]))

    # eye centre with the neighbours switching, from the PRBS part
    opening = measure_eye(time, signal, plan.bits, UI, plan.launch, settle_bits=16, max_delay_ui=8)
    used = np.arange(16, plan.prbs_bits - 8)
    instants = plan.launch + opening.delay + opening.phase + used * UI
    values = np.interp(instants, time, signal)
    ones, zeros = values[plan.bits[used] == 1], values[plan.bits[used] == 0]
    centre = 0.5 * (ones.min() + zeros.max())
    return {"victim": victim, "a": neighbour_a, "b": neighbour_b, "zero": zero, "idle": idle,
            "centre": float(centre), "pad": pad_pulses, "prbs_eye": opening}


def receiver_threshold(transfer, frequency, rest):
    """Pad voltages that move the slicer input by its sensitivity either side of the trip point."""
    gain = float(np.real(transfer[np.argmin(frequency)]))
    return rest - SLICER_SENSITIVITY / gain, rest + SLICER_SENSITIVITY / gain


def pin_benches(corner, say=print, spent=None):
    """Pin I-V, V-t and capacitance for the IBIS view, and the channel's S-parameters with their check."""
    with cpu.part("pin I-V", spent):
        iv = benches.pin_iv(corner)
    with cpu.part("driver V-t", spent):
        vt = benches.driver_vt(corner)
    with cpu.part("pin capacitance", spent):
        capacitance = benches.pin_capacitance(corner)
    pad = capacitance["rx_fit"]
    say(f"# receiver pad {pad['c'] * 1e15:.1f} fF beside R {pad['r']:.2f} ohm and L {pad['l'] * 1e9:.3f} nH "
        f"damped by {pad['g_parallel'] * 1e3:.2f} mS, {pad['points']} points from {pad['band'][0] / 1e6:.0f} MHz "
        f"to {pad['band'][1] / 1e9:.2f} GHz, worst error {100 * pad['worst']:.3f} %, correlation {pad['correlation']:.3f}; "
        f"the susceptance at 100 MHz alone gives {capacitance['c_rx_at_100mhz'] * 1e15:.1f} fF")

    with cpu.part("channel", spent):
        frequency, s = benches.channel_ac(corner)
        net = channel.network(frequency, s)
        channel_run = benches.channel_pulse(corner)
    agreement, _ = channel.pulse_agreement(frequency, s[:, 4, 1], channel_run["time"], channel_run["source"],
                                           channel_run["far"])
    say(f"channel_fft_error_pct = {agreement:.3f}")
    say(f"# channel loss at 1 GHz between 50 ohm ports {channel.loss_db(net):.2f} dB, "
        f"near-end coupling at 1 GHz {-20 * np.log10(abs(s[np.argmin(abs(frequency - 1e9)), 0, 1])):.1f} dB")
    net.write_touchstone(str(corner.workdir / "interposer"))
    return {"iv": iv, "vt": vt, "capacitance": capacitance}


def measure(corner, say=print, spent=None, views=True):
    """Run every block bench of the model at the corner and gather the link model's parameters.

    spent gathers the CPU of each block bench by name. views=False leaves out the benches that
    only the IBIS view and the channel's S-parameters need, and returns no IBIS tables.
    """
    pins = pin_benches(corner, say, spent) if views else None

    with cpu.part("data path", spent):
        plan, waves = benches.data_path(corner)
        data = data_figures(plan, waves, corner)
    say(f"# transistor eye of the data path run (PRBS7, neighbours switching): "
        f"{data['prbs_eye'].height * 1e3:.1f} mV, {data['prbs_eye'].width:.3f} UI")
    say(f"# largest neighbour pulse at the victim: a {np.max(np.abs(data['a'])) * 1e3:.2f} mV, "
        f"b {np.max(np.abs(data['b'])) * 1e3:.2f} mV")

    with cpu.part("small signal", spent):
        small = benches.small_signal(corner)
    quiet, worst = ami.fit_transfer(small["frequency"], small["transfer"])
    say(f"tia_noise_mv_rms = {small['noise_v'] * 1e3:.3f}")
    say(f"# tia small-signal transfer at rest: gain {quiet['gain']:.3f}, zero {quiet['zero_hz'] / 1e9:.2f} GHz, "
        f"poles {quiet['pole1_hz'] / 1e9:.2f} and {quiet['pole2_hz'] / 1e9:.2f} GHz, worst error {100 * worst:.1f} %")
    fit, worst = ami.fit_pulse(data["pad"][0], data["victim"], benches.PULSE_STEP, quiet)
    say(f"# tia transfer on the pulse: gain {fit['gain']:.3f}, zero {fit['zero_hz'] / 1e9:.2f} GHz, poles "
        f"{fit['pole1_hz'] / 1e9:.2f} and {fit['pole2_hz'] / 1e9:.2f} GHz, worst error {worst:.1f} % of the peak")

    with cpu.part("trim curve", spent):
        codes, trips, unresolved = benches.trip_points(corner, benches.BIT_CODES + benches.CHECK_CODES)
    shifts, errors, figures = trim.measured_curve(codes, trips, unresolved)
    trim_mv = shifts * 1e3
    say(f"# slicer trip point at code 0 {trips[codes == 0][0] * 1e3:.2f} mV; trim at -63 {trim_mv[0]:.1f} mV, "
        f"at +63 {trim_mv[-1]:.1f} mV, largest step {figures['step_mv']:.2f} mV")
    say("# sum of the bits less the measured shift: " + ", ".join(f"{code:+d} {error * 1e3:.2f} mV"
                                                         for code, error in sorted(errors.items())))
    say(f"trim_range_mv = {figures['range_mv']:.3f}")
    say(f"trim_unresolved_codes = {figures['unresolved_codes']}")
    if figures["unresolved_codes"]:
        say(f"# codes whose slicer gave one answer over the whole window: {codes[unresolved].tolist()}")
    say(f"trim_monotonic_errors = {figures['reversals']}")

    with cpu.part("clock delays", spent):
        taps, fine, spine = delay_tables(*benches.clock_delays(corner), corner.vdd)
    with cpu.part("aperture run", spent):
        waves_aperture, instants, clock_front = benches.lane_aperture(corner)
        latency, duty, decision = slicer_timing(waves_aperture, instants, corner)
    say(f"# clock latency at code 0 {latency * 1e12:.1f} ps, tap step {np.mean(np.diff(taps)) * 1e12:.1f} ps, "
        f"fine step {np.mean(np.diff(fine[:8])) * 1e12:.2f} ps, spine skew {np.min(spine) * 1e12:.1f} ps")
    delay = [latency + taps[w // 8] + fine[w % 8] for w in range(256)]

    source = f"{benches.front_end(corner)}, model bench at {corner.name}"
    result = {
        "corner": corner.name, "source": source, "ui_ps": 500,
        "pulse_step_ps": benches.PULSE_STEP * 1e12,
        "pulse_mv": (data["victim"] * 1e3).tolist(),
        "neighbour_mv": (0.5 * (data["a"] + data["b"]) * 1e3).tolist(),
        "zero_mv": data["zero"] * 1e3,
        "tx_offset_mv": data["centre"] * 1e3,
        "idle_mv": data["idle"] * 1e3,
        "trim_mv": trim_mv.tolist(),
        "offset_sigma_mv": OFFSET_SIGMA_MV,
        "delay_ps": [d * 1e12 for d in delay],
        "fine_ps": (fine * 1e12).tolist(),
        "decision_ps": {side: value * 1e12 for side, value in decision.items()},
        "duty_ps": duty * 1e12,
        "skew_ps": (spine * 1e12).tolist(),
        "word_latency_bits": {"base": WORD_LATENCY_EDGES, "by_fine": [0] * 16},
        "noise_mv_rms": NOISE_MV_RMS,
        "jitter_ps_rms": JITTER_PS_RMS,
    }
    parameters.check(result)

    measured = Measured(corner.name, result, data["pad"], fit, clock_front)
    if pins is None:
        return measured, None
    iv = pins["iv"]
    if np.any(np.diff(iv["rx"]) <= 0):
        raise SimulationError("the receiver's input current does not rise with the pad voltage")
    rest_voltage = float(np.interp(0.0, iv["rx"], iv["voltage"]))
    tables = ibis.corner_tables(corner.name, corner.vdd, corner.temp, iv, pins["vt"], pins["capacitance"],
                                receiver_threshold(small["transfer"], small["frequency"], rest_voltage),
                                benches.front_end(corner))
    return measured, tables


def stat_pulses(parameters_set):
    step = parameters_set["pulse_step_ps"] * 1e-12
    neighbour = np.asarray(parameters_set["neighbour_mv"]) * 1e-3
    return stateye.Pulses(step, np.asarray(parameters_set["pulse_mv"]) * 1e-3, [neighbour, neighbour])


def ami_pulses(parameters_set, pad_pulses, fit, library):
    """Slicer-input pulses of the AMI receiver run on the pad-voltage pulses of the corner."""
    step = parameters_set["pulse_step_ps"] * 1e-12
    per_ui = int(round(UI / step))
    rows = [ami.impulse_from_pulse(pulse, per_ui) for pulse in pad_pulses]
    out = ami.run(library, fit, rows, step, UI)
    pulses = [ami.pulse_from_impulse(row, per_ui) for row in out]
    return stateye.Pulses(step, pulses[0], pulses[1:])


def eye_figures(parameters_set, pad_pulses=None, fit=None, library=None):
    """Height (mV) and width (UI) of the statistical eye, and of the AMI eye when its pad-voltage
    pulses, tia fit and shared object are given, with noise and jitter off."""
    stat = stateye.peak_distortion(stat_pulses(parameters_set))
    result = {"stat": (stat.height * 1e3, stat.width)}
    if pad_pulses is not None:
        amie = stateye.peak_distortion(ami_pulses(parameters_set, pad_pulses, fit, library))
        result["ami"] = (amie.height * 1e3, amie.width)
    return result


def eyes(measured, library):
    return eye_figures(measured.parameters, measured.pad_pulses, measured.fit, library)


def eyes_from_files(workdir, corner):
    """The same figures from the files that the bench leaves in its folder."""
    workdir = Path(workdir)
    parameters_set = parameters.read(workdir / f"link_{corner}.json")
    saved = json.loads((workdir / f"ami_{corner}.json").read_text())
    return eye_figures(parameters_set, [np.asarray(p) for p in saved["pad_pulses"]], saved["fit"],
                       workdir / "tram_line_rx.so")


def margin(parameters_set, say=print):
    """Timing margin at 1e-12 of the sixteen bits with the stated noise and jitter, and the bathtub."""
    pulses = stat_pulses(parameters_set)
    eye = stateye.peak_distortion(pulses)
    instants, rates = stateye.bathtub(pulses, eye.level, parameters_set["noise_mv_rms"] * 1e-3,
                                      parameters_set["jitter_ps_rms"] * 1e-12,
                                      abs(parameters_set["duty_ps"]) * 1e-12)
    edges = stateye.opening_at(instants, rates)
    fine = np.asarray(parameters_set["fine_ps"]) * 1e-12
    fine_step = float(np.mean(np.diff(fine[:8])))
    residuals = stateye.deskew_residuals(np.asarray(parameters_set["skew_ps"]) * 1e-12, fine_step)
    centre = 0.5 * (edges[0] + edges[1]) if edges else eye.centre
    margins = stateye.bit_margins(edges, centre, residuals)
    for bit, (skew, residual, value) in enumerate(zip(parameters_set["skew_ps"], residuals, margins)):
        say(f"# bit {bit:2d}: skew {skew:6.1f} ps, after deskew {residual * 1e12:5.1f} ps, "
            f"margin at 1e-12 {value:.3f} UI")
    return float(np.min(margins)), instants, rates, edges


def save(measured, tables, workdir):
    parameters.write(measured.parameters, workdir / f"link_{measured.corner}.json")
    if tables is not None:
        (workdir / f"ibis_{measured.corner}.json").write_text(json.dumps(tables))
    (workdir / f"tia_{measured.corner}.json").write_text(json.dumps(measured.fit))
    (workdir / f"ami_{measured.corner}.json").write_text(json.dumps(
        {"fit": measured.fit, "pad_pulses": [list(map(float, p)) for p in measured.pad_pulses]}))
