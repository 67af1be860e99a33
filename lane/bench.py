import argparse
import json
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from tramline import cpu, prbs
from tramline.energy import energy_per_bit
from tramline.eye import eye as measure_eye
from tramline.lane_deck import (COMPARED, DRAIN, LAUNCH, Q_EVEN, Q_ODD, SETTLE, SUPPLIES,
                                PROBES, MAX_STEP, Codes, clock_edges, signal, simulate)
from tramline.wrdata import read_wrdata
from tramline.spice import ROOT, Corner, SimulationError
from tramline.stimulus import UI
from tramline.timing import crossings, sample, sampling_phase

CLOCK_SHARE = 1 / 16
LANE_BIT = 15


def deser_words(waves, vdd, start):
    """Deserialiser words as the logic captures them, just before each rising edge of clk_250."""
    time = waves["time"]
    edges = crossings(time, waves["v(clk_250)"], vdd / 2, +1)
    instants = edges[edges > start] - 50e-12

    def words(nodes):
        columns = [sample(time, waves[f"v({node})"], instants) > vdd / 2 for node in reversed(nodes)]
        return np.array(columns, dtype=int).T

    return words(Q_EVEN), words(Q_ODD)


def report(waves, corner, bits, decisions=None, model_eyes=None):
    """Errors, eye, energy and sampling point of a lane run.

    decisions holds each slicer's decision instant after its clock edge from the aperture run,
    in seconds; model_eyes the statistical and AMI eyes (mV, UI) to hold against the transistor
    eye at the TIA output.
    """
    # words from the launch of the first compared bit; the drain covers the latency
    even, odd = deser_words(waves, corner.vdd, LAUNCH + SETTLE * UI)
    result = prbs.align_and_compare(even, odd, bits[SETTLE:SETTLE + COMPARED], max_latency=DRAIN)
    print(f"errors = {result.errors}")
    print(f"bits = {result.bits}")
    print(f"# first compared bit on the {result.first} slicer, {result.latency} bits into the words")

    opening = measure_eye(waves["time"], signal(waves), bits[:SETTLE + COMPARED], UI, LAUNCH,
                          settle_bits=SETTLE)
    print(f"eye_height_mv = {opening.height * 1e3:.2f}")
    print(f"eye_width_ui = {opening.width:.4f}")

    # energy over the last PRBS7 period sent, because the bias networks still creep after the
    # start from rest and the compared bits begin earlier
    start = LAUNCH + SETTLE * UI + opening.delay
    last = LAUNCH + (len(bits) - COMPARED) * UI + opening.delay
    supplies = [(corner.vdd_tx if "tx" in node else corner.vdd, waves[f"i({source})"], kind)
                for source, (node, kind) in SUPPLIES.items()]
    energy = energy_per_bit(waves["time"], supplies, last, last + COMPARED * UI, 1 / UI, CLOCK_SHARE)
    print(f"energy_pj = {energy:.3f}")

    if decisions is not None:
        edges = clock_edges(waves, corner.vdd, start)
        centre = opening.delay + opening.centre
        mean_phase, sides = sampling_phase(edges, decisions, LAUNCH, centre, UI)
        print(f"phase_error_ps = {abs(mean_phase) * 1e12:.1f}")
        print(f"# sampling point against the eye centre: even {sides['even'] * 1e12:.1f} ps, "
              f"odd {sides['odd'] * 1e12:.1f} ps (clock edges of this run plus the aperture's decision "
              f"offsets, even {decisions['even'] * 1e12:.1f} ps, odd {decisions['odd'] * 1e12:.1f} ps)")
    else:
        print("# no aperture offsets given: the sampling point is not measured")

    if model_eyes is not None:
        for name in ("stat", "ami"):
            height_mv, width_ui = model_eyes[name]
            print(f"{name}_height_ratio = {height_mv / (opening.height * 1e3):.4f}")
            print(f"{name}_width_ratio = {width_ui / opening.width:.4f}")
    return result


def trained_codes(corner, parameters_path, bit=LANE_BIT):
    """Codes that the logic leaves for the lane's bit after training on the link model of this corner."""
    codes_path = corner.workdir / "trained_codes.json"
    codes_path.unlink(missing_ok=True)
    command = [sys.executable, "-m", "tests.logic", "--corner", corner.name, "--params", str(parameters_path),
               "--codes", str(codes_path)]
    run_logic = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in run_logic.stdout.splitlines():
        name, _, value = line.partition(" = ")
        print(f"training_us = {value}" if name == "training_us" else f"# logic: {line}")
    if run_logic.returncode != 0 or not codes_path.is_file():
        raise SimulationError(f"training on the link model failed (exit {run_logic.returncode}): "
                              f"{run_logic.stderr.strip()[-400:]}")
    trained = json.loads(codes_path.read_text())
    trim_even, trim_odd = trained["trim_final"][bit]
    calibrated = trained["trim_calibrated"][bit]
    print(f"# trained codes of bit {bit}: coarse {trained['coarse']}, fine {trained['fine'][bit]}, "
          f"trims {trim_even} and {trim_odd} (offset_cal left {calibrated[0]} and {calibrated[1]})")
    return Codes(trained["coarse"], trained["fine"][bit], trim_even, trim_odd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lane")
    parser.add_argument("--cells", type=Path, help="cell netlist in place of signoff's (behavioural closure)")
    parser.add_argument("--codes", help="coarse,fine,trim_even,trim_odd in place of the trained codes")
    parser.add_argument("--waveforms", type=Path, help="analyse this wrdata file of an earlier lane run")
    parser.add_argument("--max-step", type=float, help="largest time step in ps")
    args = parser.parse_args(argv)
    max_step = args.max_step * 1e-12 if args.max_step else MAX_STEP

    corner = Corner.from_environment()
    decisions = model_eyes = clock_front = None
    spent = {}
    if args.codes:
        codes = Codes(*[int(x) for x in args.codes.split(",")])
    else:
        # the model's block benches, its eyes and the logic trained on its link model, at this
        # corner; the IBIS view and its pin benches are the model bench's alone
        from model.__main__ import run as run_model
        outcome = run_model(corner, spent, views=False)
        decisions = {side: value * 1e-12 for side, value in outcome["parameters"]["decision_ps"].items()}
        model_eyes = outcome["eyes"]
        # the clock front's settling takes no code, so the aperture run's presets serve here too
        clock_front = outcome["clock_front"]
        with cpu.part("training", spent):
            codes = trained_codes(corner, outcome["parameters_path"])
    print(f"# codes {json.dumps(asdict(codes))}")

    count = SETTLE + COMPARED + DRAIN
    bits = prbs.prbs7(count)
    if args.waveforms:
        waves = read_wrdata(args.waveforms)
    else:
        times = [LAUNCH + k * UI for k in range(count)]
        saves = PROBES + ["v(clk_250)", "v(clk_125)"] + [f"v({q})" for q in Q_EVEN + Q_ODD] + \
            [f"i({source})" for source in SUPPLIES]
        # the drain carries the last compared bits through the deserialisers' latency
        with cpu.part("compared run", spent):
            waves = simulate(corner, codes, "lane", [corner.vdd_tx * b for b in bits], times, count,
                             saves, args.cells, max_step=max_step, corrector=clock_front)
    with cpu.part("lane figures", spent):
        report(waves, corner, bits, decisions, model_eyes)
    print(f"# cpu of the parts above: {sum(spent.values()):.1f} s")
    return 0

