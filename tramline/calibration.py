"""Offset calibration of the slicers by the RTL of offset_cal, run alone in Icarus."""

import json
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# a run of signoff builds in its own folder, so parallel samples never share a build
BUILD = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "logic" / "calibration"
SOURCES = [ROOT / "rtl" / "tram_pkg.sv", ROOT / "rtl" / "offset_cal.sv"]
CODES = tuple(range(-63, 64))
SLICERS = 32
WORD_NS = 8
CYCLE_LIMIT = 4000


class CalibrationError(RuntimeError):
    pass


def accepted_code(decide, noise_mv_rms=0.0, seed=1):
    """Code that offset_cal accepts for one slicer, and its status.

    decide(code) is called for every signed code from -63 to 63. With no noise it
    returns the share of high decisions at that code (0 to 1). With noise_mv_rms
    above zero it returns the slicer's margin in mV (input minus trip point), and the
    share is that of a normal spread of noise_mv_rms. The status is "ok",
    "range_end" (the search ended at -63 or 63) or "rejected" (the acceptance test
    failed). All 32 slicers of the RTL are answered alike.
    """
    codes, statuses = accepted_codes([decide], noise_mv_rms, seed)
    return codes[0], statuses[0]


def accepted_codes(decides, noise_mv_rms=0.0, seed=1):
    """accepted_code for up to 32 slicers in one run, one decide function each."""
    decides = list(decides)
    if not 1 <= len(decides) <= SLICERS:
        raise ValueError(f"1 to {SLICERS} slicers, not {len(decides)}")
    tables = [share_table(decide, noise_mv_rms) for decide in decides]
    while len(tables) < SLICERS:
        tables.append(tables[0])
    result = run_offset_cal(tables, seed)
    count = len(decides)
    return result["codes"][:count], result["statuses"][:count]


def share_table(decide, noise_mv_rms=0.0):
    noise = float(noise_mv_rms)
    if not math.isfinite(noise) or noise < 0:
        raise ValueError(f"noise must be zero or positive, not {noise_mv_rms!r}")
    shares = []
    for code in CODES:
        value = decide(code)
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise ValueError(f"decide({code}) gave {value!r}, not a number")
        value = float(value)
        if not math.isfinite(value):
            raise ValueError(f"decide({code}) gave {value!r}")
        if noise > 0:
            value = 0.5 * (1.0 + math.erf(value / (noise * math.sqrt(2.0))))
        elif not 0.0 <= value <= 1.0:
            raise ValueError(f"decide({code}) gave a share of {value!r}, outside 0 to 1")
        shares.append(value)
    return shares


def build():
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="offset_cal", build_dir=BUILD,
                 timescale=("1ns", "1ps"), build_args=["-g2012"], log_file=BUILD / "build.log")
    return runner


def run_offset_cal(tables, seed=1):
    from cocotb_tools.runner import get_results

    runner = build()
    BUILD.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=BUILD) as folder:
        folder = Path(folder)
        (folder / "input.json").write_text(json.dumps({"shares": tables, "seed": int(seed)}))
        # the runner hands sys.path to the simulator's Python as PYTHONPATH
        if str(ROOT) not in sys.path:
            sys.path.insert(0, str(ROOT))
        environment = {"TRAM_CAL_DIR": str(folder)}
        xml = runner.test(test_module="tramline.calibration", hdl_toplevel="offset_cal",
                          testcase="offset_cal_run", build_dir=BUILD, test_dir=folder,
                          extra_env=environment, results_xml=str(folder / "results.xml"),
                          log_file=folder / "sim.log")
        tests, failures = get_results(xml)
        output = folder / "output.json"
        if tests != 1 or failures or not output.exists():
            log = (folder / "sim.log").read_text(errors="replace")[-2000:]
            raise CalibrationError(f"offset_cal run failed ({tests} tests, {failures} failed)\n{log}")
        return json.loads(output.read_text())


def trim_to_code(trim):
    magnitude = trim & 0x3F
    return magnitude if trim & 0x40 else -magnitude


def slicer_codes(trim_even, trim_odd, bits=16):
    codes = []
    for bit in range(bits):
        codes.append(trim_to_code((trim_even >> (7 * bit)) & 0x7F))
        codes.append(trim_to_code((trim_odd >> (7 * bit)) & 0x7F))
    return codes


def pack_word(decisions):
    # decisions[slicer, i]: slicer 2b + 1 is bit b's odd slicer, i its decision in time order
    slicers, count = decisions.shape
    bits = np.zeros((slicers // 2, 2 * count), dtype=np.uint8)
    bits[:, 0::2] = decisions[0::2]
    bits[:, 1::2] = decisions[1::2]
    flat = bits.reshape(-1)[::-1]
    return int("".join("1" if b else "0" for b in flat), 2)


try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import FallingEdge, Timer
except ImportError:
    cocotb = None

if cocotb is not None:

    @cocotb.test()
    async def offset_cal_run(dut):
        folder = Path(os.environ["TRAM_CAL_DIR"])
        given = json.loads((folder / "input.json").read_text())
        shares = np.array(given["shares"], dtype=float)
        rng = np.random.default_rng(given["seed"])

        Clock(dut.clk, WORD_NS, unit="ns").start()
        dut.rst_n.value = 0
        dut.start.value = 0
        dut.k_override.value = 0
        dut.word.value = 0
        await Timer(3 * WORD_NS, unit="ns")
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 1
        await FallingEdge(dut.clk)
        dut.start.value = 0

        for _ in range(CYCLE_LIMIT):
            await FallingEdge(dut.clk)
            if int(dut.done.value):
                break
            codes = slicer_codes(int(dut.trim_even.value), int(dut.trim_odd.value))
            share = shares[np.arange(SLICERS), np.array(codes) + 63]
            decisions = rng.random((SLICERS, 8)) < share[:, None]
            dut.word.value = pack_word(decisions)
        else:
            raise CalibrationError(f"offset_cal not done after {CYCLE_LIMIT} word clocks")

        # the trims follow the code under test a word clock later, so the found codes are
        # read one word clock after done
        await FallingEdge(dut.clk)
        codes = slicer_codes(int(dut.trim_even.value), int(dut.trim_odd.value))
        failed = int(dut.failed.value)
        ended = int(dut.ended.value)
        statuses = []
        for slicer in range(SLICERS):
            if ended >> slicer & 1:
                statuses.append("range_end")
            elif failed >> slicer & 1:
                statuses.append("rejected")
            else:
                statuses.append("ok")
        (folder / "output.json").write_text(json.dumps({"codes": codes, "statuses": statuses}))
