"""Logic bench: every cocotb case on the link model and the Icarus reset test."""

import argparse
import json
import os
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build") / "logic"
RTL = ["tram_pkg.sv", "reset_sync.sv", "gearbox.sv", "prbs7_check.sv", "prbs7_gen.sv", "offset_cal.sv",
       "deskew.sv", "eye_centre.sv", "align.sv", "train_seq.sv", "clock_watch.sv", "regs.sv",
       "tram_rx.sv", "tram_tx.sv"]
SOURCES = [ROOT / "rtl" / name for name in RTL]


def run_cocotb(folder, cases=None, environment=None):
    from cocotb_tools.runner import get_runner

    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    runner.build(sources=SOURCES + [ROOT / "tests" / "logic" / "logic_top.sv"], hdl_toplevel="logic_top",
                 build_dir=BUILD / "bench", timescale=("1ns", "1ps"), build_args=["-g2012"],
                 log_file=BUILD / "bench" / "build.log")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "figures.jsonl").write_text("")
    extra = {"TRAM_RESULTS": str(folder), **(environment or {})}
    if cases:
        extra["TRAM_CASES"] = ",".join(cases)
    xml = folder / "results.xml"
    xml.unlink(missing_ok=True)
    runner.test(test_module="tests.logic.bench", hdl_toplevel="logic_top", build_dir=BUILD / "bench",
                test_dir=folder, extra_env=extra, results_xml=str(xml), log_file=folder / "sim.log", seed=1)
    outcomes = read_outcomes(xml)
    figures = [json.loads(line) for line in (folder / "figures.jsonl").read_text().splitlines() if line]
    return outcomes, figures


def read_outcomes(xml):
    """Outcome of each case that ran: pass, miss (a failed check) or crash (any other exception)."""
    xml = Path(xml)
    if not xml.exists():
        raise RuntimeError(f"the cocotb run left no results ({xml})")
    outcomes = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        if case.find("skipped") is not None:
            continue
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if failure is None:
            outcomes[case.get("name")] = "pass"
        elif failure.get("type") == "AssertionError":
            outcomes[case.get("name")] = "miss"
        else:
            outcomes[case.get("name")] = "crash"
    if not outcomes:
        raise RuntimeError(f"no case ran ({xml})")
    return outcomes


def run_reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SOURCES),
                    str(ROOT / "tests" / "logic" / "reset_test.sv")], check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    if "reset_test passed" in run.stdout and run.returncode == 0:
        return "pass"
    return "miss" if "reset_test failures" in run.stdout else "crash"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="train at one corner only and print training_us")
    parser.add_argument("--params", help="link parameters of that corner (JSON)")
    parser.add_argument("--cases", help="comma-separated cocotb cases to run")
    parser.add_argument("--codes", help="with --corner: write the trained codes of every bit here (JSON)")
    args = parser.parse_args()

    if args.corner:
        if not args.params or not Path(args.params).is_file():
            print(f"no parameter file {args.params!r}", file=sys.stderr)
            return 2
        environment = {"TRAM_CORNER": args.corner, "TRAM_PARAMS": str(Path(args.params).resolve())}
        outcomes, figures = run_cocotb(BUILD / f"corner_{args.corner}", [f"training_{args.corner}"], environment)
        times = [f["time_us"] for f in figures if f["case"] == f"training_{args.corner}" and f.get("time_us")]
        print(f"# cpu_s = {cpu_seconds():.1f}")
        if outcomes.get(f"training_{args.corner}") != "pass" or not times:
            print(f"# training at {args.corner} failed: {figures}")
            return 1
        print(f"training_us = {times[0]:.2f}")
        if args.codes:
            trained = next(f for f in figures if f["case"] == f"training_{args.corner}")
            keys = ("coarse", "fine", "trim_final", "trim_calibrated", "time_us")
            Path(args.codes).write_text(json.dumps({key: trained[key] for key in keys}))
        return 0

    outcomes, figures = run_cocotb(BUILD / "cases", args.cases.split(",") if args.cases else None)
    if not args.cases:
        outcomes["reset_test"] = run_reset_test(BUILD / "reset")
    for entry in figures:
        case = entry.pop("case")
        print(f"# {case}: " + ", ".join(f"{k} {v}" for k, v in entry.items()))
        if case.startswith("training_") and entry.get("time_us") is not None:
            print(f"training_us_{case[len('training_'):]} = {entry['time_us']:.2f}")
    for case, outcome in outcomes.items():
        print(f"# case {case}: {outcome}")
    print(f"# cpu_s = {cpu_seconds():.1f}")
    print(f"failures = {sum(outcome != 'pass' for outcome in outcomes.values())}")
    print(f"cases = {len(outcomes)}")
    crashed = [case for case, outcome in outcomes.items() if outcome == "crash"]
    if crashed:
        print(f"# cases that could not run to their checks: {', '.join(crashed)}", file=sys.stderr)
        return 1
    # a chosen set of cases is an own test of the logic, which fails on any miss
    if args.cases and any(outcome != "pass" for outcome in outcomes.values()):
        return 1
    return 0


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


if __name__ == "__main__":
    sys.exit(main())
