"""cocotb bench: tram_tx and tram_rx in Icarus, closed around the link model."""

import json
import os
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from model.link import LinkModel, LinkParameters

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
WORD_NS = 8
REF_NS = 20
TRAINING_LIMIT_US = 100
# rx words run this many words behind the transmitter, so every bit that a word needs was sent
LEAD_WORDS = 12
CAPACITY_BITS = 1 << 20

CAUSES = {0: "none", 1: "no clock", 2: "tx_mode_ack time-out", 3: "trim range end",
          4: "trim rejected", 5: "offset_cal time-out", 6: "no complete window",
          7: "deskew spread", 8: "deskew time-out", 9: "eye_centre time-out",
          10: "no word boundary", 11: "word alignment spread"}

ADDR_CONTROL, ADDR_STATUS, ADDR_TRAIN_CLOCKS, ADDR_COARSE = 0x00, 0x01, 0x02, 0x03
ADDR_CAL_FAILED_EVEN, ADDR_EYE_MOVED_EVEN = 0x04, 0x06
ADDR_ERRORS, ADDR_TRIM_EVEN, ADDR_TRIM_ODD, ADDR_FINE = 0x10, 0x20, 0x30, 0x40
ADDR_CAL_EVEN, ADDR_CAL_ODD, ADDR_SLIP = 0x50, 0x60, 0x70
CONTROL_RESTART, CONTROL_OVERRIDE, CONTROL_CLEAR, CONTROL_PRBS = 1, 2, 4, 8
STATE_OFFSET = 3
PHASE_ABOVE, PHASE_BELOW = 4, 5
ACCEPTANCE_SPAN_MV = 2.5


def corner_file(corner):
    given = os.environ.get("TRAM_PARAMS")
    if given and os.environ.get("TRAM_CORNER") == corner:
        return Path(given)
    return CASES / f"link_{corner}.json"


def record(name, **figures):
    folder = Path(os.environ.get("TRAM_RESULTS", "."))
    with open(folder / "figures.jsonl", "a") as stream:
        stream.write(json.dumps({"case": name, **figures}) + "\n")
    for key, value in figures.items():
        cocotb.log.info(f"{name}: {key} = {value}")


def trim_code(trim):
    magnitude = trim & 0x3F
    return magnitude if trim & 0x40 else -magnitude


def unpack(value, width):
    raw = np.frombuffer(int(value).to_bytes(width // 8, "little"), dtype=np.uint8)
    return np.unpackbits(raw, bitorder="little")


def pack(bits):
    return int.from_bytes(np.packbits(bits, bitorder="little").tobytes(), "little")


LANE_BIT = 15


class Bench:
    def __init__(self, dut, parameters, seed=1, offsets_mv=None, tx_phase_bits=0, tx_delay_ns=3.0,
                 tx_fault=0, clock_run=True, user_seed=None, **link_options):
        self.dut = dut
        self.link = LinkModel(parameters, offsets_mv=offsets_mv, seed=seed, **link_options)
        self.tx_phase_bits = tx_phase_bits
        self.tx_delay_ns = tx_delay_ns
        self.tx_fault = tx_fault
        self.clock_run = clock_run
        self.user_rng = np.random.default_rng(user_seed) if user_seed is not None else None
        self.sent = np.zeros((16, CAPACITY_BITS), dtype=np.uint8)
        self.driven = np.ones((16, CAPACITY_BITS), dtype=bool)
        self.count = tx_phase_bits
        self.user_words = []
        self.codes_dirty = True
        self.release_ns = None
        self.trained_ns = None
        self.cycle = 0
        self.pending = 0
        self.trace = []
        self.tasks = []
        self.coarse = 0
        self.coarse_jumps = 0
        self.acceptance_codes = {}

    async def start(self, reset_ns=400):
        dut = self.dut
        dut.clock_run.value = int(self.clock_run)
        dut.rst_n.value = 0
        dut.tx_rst_n.value = 0
        dut.tx_fault.value = self.tx_fault
        dut.rx_bits.value = 0
        dut.user_word.value = 0
        dut.reg_en.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self.tasks.append(Clock(dut.ref_clk, REF_NS, unit="ns").start())
        await Timer(self.tx_delay_ns, unit="ns")
        self.tasks.append(Clock(dut.tx_clk, WORD_NS, unit="ns").start())
        await Timer(reset_ns, unit="ns")
        dut.tx_rst_n.value = 1
        await Timer(1, unit="ns")
        dut.rst_n.value = 1
        self.release_ns = get_sim_time("ns")
        for signal in (dut.trim_even, dut.trim_odd, dut.fine, dut.coarse, dut.receiver.sequencer.state):
            self.tasks.append(cocotb.start_soon(self.watch(signal)))
        for routine in (self.transmit(), self.receive(), self.watch_trained()):
            self.tasks.append(cocotb.start_soon(routine))

    def stop(self):
        # a later bench in the same test must not share the clocks or the rx_bits driver
        for task in self.tasks:
            task.cancel()
        self.tasks = []

    async def watch(self, signal):
        while True:
            await ValueChange(signal)
            self.codes_dirty = True

    async def watch_trained(self):
        await RisingEdge(self.dut.trained)
        self.trained_ns = get_sim_time("ns")

    async def transmit(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.tx_clk)
            if self.user_rng is not None:
                word = self.user_rng.integers(0, 1 << 16, 16)
                self.user_words.append(word)
                dut.user_word.value = int.from_bytes(word.astype("<u2").tobytes(), "little")
            bits = unpack(dut.tx_word.value.to_unsigned(), 256).reshape(16, 16)
            oe = bool(dut.tx_oe.value)
            end = self.count + 16
            if end > CAPACITY_BITS:
                raise RuntimeError("transmit buffer full")
            self.sent[:, self.count:end] = bits
            self.driven[:, self.count:end] = oe
            self.count = end

    def update_codes(self):
        dut = self.dut
        even = dut.trim_even.value.to_unsigned()
        odd = dut.trim_odd.value.to_unsigned()
        fine = dut.fine.value.to_unsigned()
        trims = [[trim_code(even >> (7 * b) & 0x7F), trim_code(odd >> (7 * b) & 0x7F)] for b in range(16)]
        fines = [fine >> (4 * b) & 0xF for b in range(16)]
        coarse = dut.coarse.value.to_unsigned()
        # the shared clock path takes one tap a step
        if abs(coarse - self.coarse) > 1:
            self.coarse_jumps += 1
        self.coarse = coarse
        self.link.set_codes(trims, coarse, fines)
        self.codes_dirty = False
        # the codes that offset_cal's acceptance test tries, k codes either side
        if dut.receiver.sequencer.state.value.to_unsigned() == STATE_OFFSET:
            phase = dut.receiver.calibration.phase.value.to_unsigned()
            if phase in (PHASE_ABOVE, PHASE_BELOW):
                self.acceptance_codes[phase] = np.array(trims)
        if self.release_ns is not None:
            self.trace.append((get_sim_time("ns") - self.release_ns, dut.receiver.sequencer.state.value.to_unsigned(),
                               self.link.coarse, int(self.link.fine[0]), int(trims[0][0]), int(trims[0][1])))

    async def receive(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_250)
            self.cycle += 1
            if self.codes_dirty:
                self.update_codes()
            word = self.cycle - LEAD_WORDS
            value = 0
            if word >= 0:
                decisions = self.link.word(word, self.sent, self.driven, self.count)
                value = pack(decisions.reshape(-1))
            dut.rx_bits.value = self.pending
            self.pending = value

    async def until_done(self, limit_us=TRAINING_LIMIT_US + 20, step_us=0.5):
        dut = self.dut
        for _ in range(int(limit_us / step_us)):
            await Timer(step_us, unit="us")
            if dut.trained.value == 1 or dut.fault.value == 1:
                break
        return self.result()

    def result(self):
        dut = self.dut
        trained = dut.trained.value == 1
        fault = dut.fault.value == 1
        cause = int(dut.cause.value)
        time_us = (self.trained_ns - self.release_ns) / 1000 if self.trained_ns is not None else None
        return {"trained": trained, "fault": fault, "cause": CAUSES.get(cause, str(cause)), "time_us": time_us}

    async def register(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.clk_125)
        dut.reg_en.value = 1
        dut.reg_we.value = int(data is not None)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data or 0
        await FallingEdge(dut.clk_125)
        dut.reg_en.value = 0
        dut.reg_we.value = 0
        # the port is registered, so read data follows two word clocks after reg_en
        await FallingEdge(dut.clk_125)
        return dut.reg_rdata.value.to_unsigned()

    async def prbs_errors(self, words=128):
        await self.register(ADDR_CONTROL, CONTROL_PRBS)
        await Timer(60 * WORD_NS, unit="ns")
        await self.register(ADDR_CONTROL, CONTROL_PRBS | CONTROL_CLEAR)
        await Timer(words * WORD_NS, unit="ns")
        errors = [await self.register(ADDR_ERRORS + bit) for bit in range(16)]
        await self.register(ADDR_CONTROL, 0)
        return errors

    async def codes(self):
        final = [[trim_code(await self.register(ADDR_TRIM_EVEN + b)),
                  trim_code(await self.register(ADDR_TRIM_ODD + b))] for b in range(16)]
        calibrated = [[trim_code(await self.register(ADDR_CAL_EVEN + b)),
                       trim_code(await self.register(ADDR_CAL_ODD + b))] for b in range(16)]
        fine = [await self.register(ADDR_FINE + b) for b in range(16)]
        coarse = await self.register(ADDR_COARSE)
        return np.array(final), np.array(calibrated), fine, coarse


def parameters(corner):
    return LinkParameters.from_file(corner_file(corner))


async def train_corner(dut, corner):
    link_parameters = parameters(corner)
    # the transistor lane simulates bit 15, at the far end of the spine, with nominal devices
    offsets = np.random.default_rng(11).normal(0.0, link_parameters.offset_sigma_mv, (16, 2))
    offsets[LANE_BIT] = 0.0
    bench = Bench(dut, link_parameters, seed=11, offsets_mv=offsets)
    await bench.start()
    result = await bench.until_done()
    figures = dict(result)
    if result["trained"]:
        figures["prbs_errors"] = sum(await bench.prbs_errors())
        final, calibrated, fine, coarse = await bench.codes()
        figures["coarse"] = coarse
        figures["fine"] = fine
        figures["trim_final"] = final.tolist()
        figures["trim_calibrated"] = calibrated.tolist()
        figures["acceptance_span_mv"] = round(acceptance_span(bench, calibrated), 2)
    figures["coarse_jumps"] = bench.coarse_jumps
    record(f"training_{corner}", **figures)
    if corner == "slow" and os.environ.get("TRAM_TRACE"):
        Path(os.environ["TRAM_TRACE"]).write_text(json.dumps(bench.trace))
    assert result["trained"] and not result["fault"], f"training ended with {result}"
    assert result["time_us"] <= TRAINING_LIMIT_US, f"training took {result['time_us']} us"
    assert figures["prbs_errors"] == 0, f"{figures['prbs_errors']} PRBS7 errors after training"
    assert figures["coarse_jumps"] == 0, "the coarse code moved by more than one tap"
    assert figures["acceptance_span_mv"] >= ACCEPTANCE_SPAN_MV, "k codes span too little of this trim curve"


def acceptance_span(bench, calibrated):
    """Smallest trip-point shift between a calibrated code and the codes of its acceptance test,
    on this corner's trim curve; a side clipped at -63 or 63 is left out."""
    if set(bench.acceptance_codes) != {PHASE_ABOVE, PHASE_BELOW}:
        raise RuntimeError("the acceptance codes of offset_cal were not seen")
    curve = bench.link.parameters
    spans = []
    for side in (PHASE_ABOVE, PHASE_BELOW):
        codes = bench.acceptance_codes[side]
        inside = np.abs(codes) < 63
        spans.extend(np.abs(curve.trip_shift(codes) - curve.trip_shift(calibrated))[inside].tolist())
    if not spans:
        raise RuntimeError("every acceptance code was clipped")
    return min(spans)


def only(name):
    selected = os.environ.get("TRAM_CASES")
    return selected is None or name in selected.split(",")


def case(name):
    # a case that waits on a stopped clock ends at the time-out instead of running on
    return cocotb.test(skip=not only(name), timeout_time=1000, timeout_unit="us")


@case("training_typ")
async def training_typ(dut):
    await train_corner(dut, "typ")


@case("training_slow")
async def training_slow(dut):
    await train_corner(dut, "slow")


@case("training_fast")
async def training_fast(dut):
    await train_corner(dut, "fast")


def with_changes(corner, **changes):
    data = json.loads(corner_file(corner).read_text())
    data.update(changes)
    return LinkParameters(data)


def eye_centre_ps(parameters):
    """Middle of the instants at which the pulse alone leaves a tenth of the best eye height."""
    ui = parameters.ui_ps
    time = np.arange(len(parameters.pulse_mv)) * parameters.pulse_step_ps
    cursors = np.arange(-int(time[-1] // ui) - 1, int(time[-1] // ui) + 2)
    height = []
    for instant in time:
        taps = np.interp(instant + cursors * ui, time, parameters.pulse_mv, left=0.0, right=0.0)
        main = np.interp(instant, time, parameters.pulse_mv)
        height.append(2 * main - np.abs(taps).sum())
    height = np.array(height)
    best = int(np.argmax(height))
    low = high = best
    while low > 0 and height[low - 1] >= height[best] / 10:
        low -= 1
    while high < len(height) - 1 and height[high + 1] >= height[best] / 10:
        high += 1
    return (time[low] + time[high]) / 2


def eye_height_mv(parameters):
    """Best eye height of the pulse with both neighbours switching, over the instants of a UI."""
    ui = parameters.ui_ps
    step = parameters.pulse_step_ps
    time = np.arange(max(len(parameters.pulse_mv), len(parameters.neighbour_mv))) * step
    pulse = np.interp(time, np.arange(len(parameters.pulse_mv)) * step, parameters.pulse_mv, right=0.0)
    neighbour = np.interp(time, np.arange(len(parameters.neighbour_mv)) * step, parameters.neighbour_mv, right=0.0)
    cursors = np.arange(-int(time[-1] // ui) - 1, int(time[-1] // ui) + 2)
    best = -np.inf
    for instant in time:
        taps = np.interp(instant + cursors * ui, time, pulse, left=0.0, right=0.0)
        crosstalk = np.interp(instant + cursors * ui, time, neighbour, left=0.0, right=0.0)
        main = np.interp(instant, time, pulse)
        best = max(best, 2 * main - np.abs(taps).sum() - 2 * np.abs(crosstalk).sum())
    return float(best)


def crossing_delay(link, code, bit=0):
    """Extra clock delay that puts the even slicer of `bit` on the data crossing at walked `code`."""
    p = link.parameters
    sample = p.delay_ps[code] + p.skew_ps[bit] + p.decision_ps[0]
    return (eye_centre_ps(p) + p.ui_ps / 2 - sample) % p.ui_ps


def centre_shift(parameters, scale, centre_mv):
    """zero_shift_mv that puts the middle of a scaled eye at centre_mv."""
    step = int(parameters.ui_ps / parameters.pulse_step_ps)
    peak = int(np.argmax(parameters.pulse_mv))
    swing = parameters.pulse_mv[peak % step::step].sum()
    return centre_mv - (parameters.zero_mv + scale * swing / 2)


def phase_errors(link, centre_ps=None):
    ui = link.parameters.ui_ps
    centre_ps = eye_centre_ps(link.parameters) if centre_ps is None else centre_ps
    return (link.sample_ps - centre_ps + ui / 2) % ui - ui / 2


async def train(bench, limit_us=TRAINING_LIMIT_US + 20):
    await bench.start()
    return await bench.until_done(limit_us)


def expect_trained(name, result, errors):
    assert result["trained"] and not result["fault"], f"{name}: training ended with {result}"
    assert result["time_us"] <= TRAINING_LIMIT_US, f"{name}: training took {result['time_us']} us"
    assert sum(errors) == 0, f"{name}: PRBS7 errors after training {errors}"


@case("calibration_out_of_range")
async def calibration_out_of_range(dut):
    link_parameters = parameters("typ")
    offsets = np.zeros((16, 2))
    # beyond the trim's reach by half its range, whatever the measured curve
    offsets[3, 0] = 1.5 * float(np.max(np.abs(link_parameters.trim_mv))) + abs(link_parameters.idle_mv)
    bench = Bench(dut, link_parameters, offsets_mv=offsets)
    result = await train(bench, 30)
    failed_even = await bench.register(ADDR_CAL_FAILED_EVEN)
    record("calibration_out_of_range", failed_even=hex(failed_even), **result)
    assert result["fault"] and result["cause"] == "trim range end", result
    assert failed_even == 1 << 3, f"failed slicers {failed_even:#x}"


@case("transmitter_stuck")
async def transmitter_stuck(dut):
    bench = Bench(dut, parameters("typ"), tx_fault=1)
    result = await train(bench, 30)
    record("transmitter_stuck", **result)
    assert result["fault"] and result["cause"] == "tx_mode_ack time-out", result


@case("transmitter_ignores_mode")
async def transmitter_ignores_mode(dut):
    bench = Bench(dut, parameters("typ"), tx_fault=2)
    result = await train(bench, 30)
    record("transmitter_ignores_mode", **result)
    assert result["fault"] and result["cause"] == "trim rejected", result


@case("no_forwarded_clock")
async def no_forwarded_clock(dut):
    bench = Bench(dut, parameters("typ"), clock_run=False)
    result = await train(bench, 10)
    record("no_forwarded_clock", stopped_at_us=0, **result)
    assert result["fault"] and result["cause"] == "no clock", result
    bench.stop()

    bench = Bench(dut, parameters("typ"))
    await bench.start()
    await Timer(20, unit="us")
    dut.clock_run.value = 0
    result = await bench.until_done(10)
    record("no_forwarded_clock", stopped_at_us=20, **result)
    assert result["fault"] and result["cause"] == "no clock", result


@case("transmit_offset")
async def transmit_offset(dut):
    base = parameters("typ")
    offset = 35.0
    # offset_cal balances every slicer on the idle level, so the eye's middle is placed the offset
    # above it. The trim reaches only about 94 mV above the idle level on the typ curve, so the
    # slicers get no offset of their own and the eye, crosstalk included, is scaled to end there.
    reach = float(base.trip_shift(-63)) - base.idle_mv
    scale = 2 * (reach - offset) / eye_height_mv(base)
    bench = Bench(dut, with_changes("typ", tx_offset_mv=offset), offsets_mv=np.zeros((16, 2)), pulse_scale=scale,
                  zero_shift_mv=centre_shift(base, scale, base.idle_mv + offset))
    result = await train(bench)
    final, calibrated, _, _ = await bench.codes()
    shift = base.trip_shift(final) - base.trip_shift(calibrated)
    errors = await bench.prbs_errors()
    record("transmit_offset", tx_offset_mv=offset, shift_mean_mv=round(float(shift.mean()), 2),
           shift_min_mv=round(float(shift.min()), 2), shift_max_mv=round(float(shift.max()), 2), **result)
    expect_trained("transmit_offset", result, errors)
    assert np.abs(shift - offset).max() <= 5.0, f"eye_centre shifts {shift.tolist()}"


@case("window_near_span_end")
async def window_near_span_end(dut):
    link = LinkModel(parameters("fast"))
    extra = crossing_delay(link, 240)
    bench = Bench(dut, parameters("fast"), extra_delay_ps=extra)
    result = await train(bench)
    _, _, fine, coarse = await bench.codes()
    errors = await bench.prbs_errors()
    walked = [8 * coarse + f for f in fine]
    error_ps = phase_errors(bench.link)
    record("window_near_span_end", extra_delay_ps=round(extra, 1), walked=walked,
           phase_error_ps=round(float(np.abs(error_ps).max()), 1), **result)
    expect_trained("window_near_span_end", result, errors)
    assert max(walked) < 240, f"walked codes {walked} reach the window that the span cuts"
    assert np.abs(error_ps).max() < 100, f"sampling {error_ps.tolist()} ps from the eye centre"


@case("windows_one_ui_apart")
async def windows_one_ui_apart(dut):
    base = parameters("typ")
    step = (base.delay_ps[64] - base.delay_ps[0]) / 64
    # bits 0 to 7 cross at code -3, so they pass at code 0; bits 8 to 15 cross at code 2
    skew = [5 * step if bit < 8 else 0.0 for bit in range(16)]
    changed = with_changes("typ", skew_ps=skew)
    extra = crossing_delay(LinkModel(changed), 2, bit=8)
    bench = Bench(dut, changed, extra_delay_ps=extra)
    result = await train(bench)
    _, _, fine, coarse = await bench.codes()
    errors = await bench.prbs_errors()
    walked = [8 * coarse + f for f in fine]
    error_ps = phase_errors(bench.link)
    record("windows_one_ui_apart", walked=walked, phase_error_ps=round(float(np.abs(error_ps).max()), 1), **result)
    expect_trained("windows_one_ui_apart", result, errors)
    assert max(walked) - min(walked) <= 8, f"walked codes {walked} are not one window"
    assert np.abs(error_ps).max() < 100, f"sampling {error_ps.tolist()} ps from the eye centre"


@case("trim_clipped_one_edge")
async def trim_clipped_one_edge(dut):
    base = parameters("typ")
    offsets = np.random.default_rng(5).normal(0.0, 2.0, (16, 2))
    offsets[2, 0] = 60.0
    # The even slicers see about +-97 mV at this scale, so a slicer at +60 mV finds the upper edge
    # of its range and never the lower, which its trim reaches only down to -80 mV.
    scale = 150.0 / 222.0
    bench = Bench(dut, base, offsets_mv=offsets, pulse_scale=scale, zero_shift_mv=centre_shift(base, scale, 0.0))
    result = await train(bench)
    final, calibrated, _, _ = await bench.codes()
    moved = await bench.register(ADDR_EYE_MOVED_EVEN)
    errors = await bench.prbs_errors()
    # the slicer is balanced when its trip point sits at the idle line's level
    residual = offsets + base.trip_shift(final) - base.idle_mv
    record("trim_clipped_one_edge", code_offset_cal=int(calibrated[2, 0]), code_final=int(final[2, 0]),
           residual_mv=round(float(residual[2, 0]), 2), moved_even=hex(moved), **result)
    expect_trained("trim_clipped_one_edge", result, errors)
    # other slicers may find both edges on the measured trim curve and move; bit 2's even slicer
    # has its lower edge beyond the trim's reach and must keep offset_cal's code
    assert final[2, 0] == calibrated[2, 0], "eye_centre moved a trim with an edge beyond its range"
    assert not moved & (1 << 2), "bit 2's even slicer is flagged as moved"
    assert abs(residual[2, 0]) <= 3.0, f"residual offset {residual[2, 0]} mV"


@case("user_words_after_alignment")
async def user_words_after_alignment(dut):
    for phase_bits, delay_ns in ((0, 3.0), (5, 5.5), (11, 1.5)):
        bench = Bench(dut, parameters("typ"), seed=20 + phase_bits, tx_phase_bits=phase_bits,
                      tx_delay_ns=delay_ns, user_seed=phase_bits)
        result = await train(bench)
        received = []
        for _ in range(96):
            await FallingEdge(dut.clk_125)
            received.append(unpack(dut.rx_word.value.to_unsigned(), 256).reshape(16, 16))
        sent = [unpack(int.from_bytes(w.astype("<u2").tobytes(), "little"), 256).reshape(16, 16)
                for w in bench.user_words]
        best = None
        for latency in range(1, 40):
            first = len(sent) - len(received) - latency
            if first < 0:
                continue
            mismatched = sum(int((r != sent[first + k]).any(axis=1).sum()) for k, r in enumerate(received))
            if best is None or mismatched < best[1]:
                best = (latency, mismatched)
        bench.stop()
        record("user_words_after_alignment", tx_phase_bits=phase_bits, tx_clock_ns=delay_ns,
               latency_words=best[0], mismatched_lane_words=best[1], **result)
        assert result["trained"], f"phase {phase_bits}: {result}"
        assert best[1] == 0, f"phase {phase_bits}: {best[1]} lane words differ at the best latency"


@case("offset_cal_noise")
async def offset_cal_noise(dut):
    base = parameters("typ")
    offsets = np.tile([0.2, -0.2], (16, 1))
    faults = 0
    worst = 0.0
    for seed in (1, 2, 3, 4):
        bench = Bench(dut, base, seed=seed, offsets_mv=offsets if seed % 2 else -offsets)
        await bench.start()
        for _ in range(80):
            await Timer(0.25, unit="us")
            state = dut.receiver.sequencer.state.value.to_unsigned()
            if state >= 4 or dut.fault.value == 1:
                break
        faults += int(dut.fault.value == 1)
        calibrated = np.array([[trim_code(dut.trim_even.value.to_unsigned() >> (7 * b) & 0x7F),
                                trim_code(dut.trim_odd.value.to_unsigned() >> (7 * b) & 0x7F)] for b in range(16)])
        residual = bench.link.offsets_mv + base.trip_shift(calibrated) - base.idle_mv
        worst = max(worst, float(np.abs(residual).max()))
        bench.stop()
    record("offset_cal_noise", slicers=128, faults=faults, worst_residual_mv=round(worst, 2))
    assert faults == 0, f"{faults} of 4 calibrations faulted"
    assert worst <= 1.5, f"residual offset {worst} mV"


@case("register_access")
async def register_access(dut):
    bench = Bench(dut, parameters("typ"))
    result = await train(bench)
    clocks = await bench.register(ADDR_TRAIN_CLOCKS)
    status = await bench.register(ADDR_STATUS)
    final, _, fine, coarse = await bench.codes()
    unused = await bench.register(0xF0)

    # override: every bit sampled at a data crossing, except bit 5, which gets codes of its own
    link = LinkModel(bench.link.parameters, offsets_mv=np.zeros((16, 2)))
    ui = link.parameters.ui_ps
    centre = eye_centre_ps(link.parameters)
    distance = []
    for code in range(256):
        link.set_codes(np.zeros((16, 2), dtype=int), code // 8, np.full(16, code % 8))
        distance.append(abs(abs(phase_errors(link, centre)[8, 0]) - ui / 2))
    crossing = int(np.argmin(distance[16:240])) + 16
    bench.coarse_jumps = 0
    for bit in range(16):
        await bench.register(ADDR_TRIM_EVEN + bit, dut.trim_even.value.to_unsigned() >> (7 * bit) & 0x7F)
        await bench.register(ADDR_TRIM_ODD + bit, dut.trim_odd.value.to_unsigned() >> (7 * bit) & 0x7F)
        await bench.register(ADDR_FINE + bit, crossing % 8)
    await bench.register(ADDR_COARSE, crossing // 8)
    await bench.register(ADDR_TRIM_EVEN + 5, 0x45)
    await bench.register(ADDR_FINE + 5, 9)
    await bench.register(ADDR_CONTROL, CONTROL_OVERRIDE | CONTROL_PRBS)
    await Timer(60 * WORD_NS, unit="ns")
    applied = (dut.coarse.value.to_unsigned(), dut.trim_even.value.to_unsigned() >> 35 & 0x7F,
               dut.fine.value.to_unsigned() >> 20 & 0xF)
    read_back = (await bench.register(ADDR_COARSE), await bench.register(ADDR_TRIM_EVEN + 5),
                 await bench.register(ADDR_FINE + 5))

    # errors counted on codes around the crossing, which the model places within a few codes
    await bench.register(ADDR_CONTROL, CONTROL_OVERRIDE | CONTROL_PRBS | CONTROL_CLEAR)
    for code in range(crossing - 2, crossing + 3):
        await bench.register(ADDR_COARSE, code // 8)
        for bit in (0, 1, 2, 3, 4, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15):
            await bench.register(ADDR_FINE + bit, code % 8)
        await Timer(64 * WORD_NS, unit="ns")
    await bench.register(ADDR_CONTROL, CONTROL_OVERRIDE)
    counted = [await bench.register(ADDR_ERRORS + bit) for bit in range(16)]
    await bench.register(ADDR_CONTROL, CONTROL_OVERRIDE | CONTROL_CLEAR)
    cleared = [await bench.register(ADDR_ERRORS + bit) for bit in range(16)]
    await bench.register(ADDR_CONTROL, 0)
    await Timer(60 * WORD_NS, unit="ns")
    restored = dut.coarse.value.to_unsigned()

    # a restart trains again from the start
    await bench.register(ADDR_CONTROL, CONTROL_RESTART)
    again = await bench.until_done()
    clocks_again = await bench.register(ADDR_TRAIN_CLOCKS)
    slips = [await bench.register(ADDR_SLIP + bit) for bit in range(16)]

    at_crossing = counted[:5] + counted[6:]
    record("register_access", train_clocks=clocks, status=hex(status), crossing_code=crossing,
           applied=list(applied), read_back=list(read_back), errors_at_crossing=min(at_crossing),
           cleared=max(cleared),
           retrained_us=clocks_again * WORD_NS / 1000, coarse_jumps=bench.coarse_jumps, slips=slips, **result)
    assert result["trained"], result
    assert status & 0x3 == 1 and (status >> 4) & 0xF == 10, f"status {status:#x}"
    assert abs(clocks * WORD_NS / 1000 - result["time_us"]) < 0.1, f"{clocks} word clocks against {result['time_us']} us"
    assert unused == 0
    assert applied == (crossing // 8, 0x45, 9) and read_back == applied, f"override {applied}, read {read_back}"
    assert min(at_crossing) > 0, f"error counters {counted} with the clock at a data crossing"
    assert max(cleared) == 0, f"counters after clearing {cleared}"
    assert restored == coarse, "trained coarse code not restored"
    assert again["trained"] and clocks_again * WORD_NS / 1000 <= TRAINING_LIMIT_US, f"after restart {again}"
    assert max(slips) - min(slips) <= 8, f"slips {slips}"
    assert bench.coarse_jumps == 0, "the coarse code jumped under override, its release or the restart"
