import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
REPORT_DIR = Path("reports/ihp-sg13g2/tram_rx/base")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_LINE = re.compile(rf"^(\w+) (setup|hold) ({NUMBER})$")
COUNT_LINE = re.compile(r"^(unrouted nets|antenna nets) (\d+)$")
FINISH_COUNTS = {
    "slew_violations": re.compile(r"^max slew violation count (\S+)$"),
    "cap_violations": re.compile(r"^max cap violation count (\S+)$"),
    "fanout_violations": re.compile(r"^max fanout violation count (\S+)$"),
}
PARTS = (
    "drc_violations",
    "unrouted_nets",
    "antenna_violations",
    "slew_violations",
    "cap_violations",
    "fanout_violations",
)


class ReportError(Exception):
    pass


def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text().splitlines()


def read_corners(path):
    """Worst slack of each corner and check, and the unrouted and antenna counts.

    Every line must be one of the two forms, and each corner needs both checks.
    """
    slack = {}
    counts = {}
    for number, line in enumerate(_lines(path), 1):
        line = line.strip()
        if not line:
            continue
        match = CORNER_LINE.match(line)
        if match:
            key = (match.group(1), match.group(2))
            if key in slack:
                raise ReportError(f"{path}:{number}: {key[0]} {key[1]} given twice")
            slack[key] = float(match.group(3))
            continue
        match = COUNT_LINE.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
            continue
        raise ReportError(f"{path}:{number}: cannot read '{line}'")
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slack]
    missing += [name for name in ("unrouted nets", "antenna nets") if name not in counts]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")
    return slack, counts


def read_finish(path):
    """Slew, capacitance and fanout violation counts of the stock final report."""
    found = {}
    for line in _lines(path):
        for name, pattern in FINISH_COUNTS.items():
            match = pattern.match(line.strip())
            if not match:
                continue
            if name in found:
                raise ReportError(f"{path}: {name} given twice")
            if not match.group(1).isdigit():
                raise ReportError(f"{path}: cannot read '{line.strip()}'")
            found[name] = int(match.group(1))
    missing = [name for name in FINISH_COUNTS if name not in found]
    if missing:
        raise ReportError(f"{path}: missing {', '.join(missing)}")
    return found


def read_drc(path):
    """Number of violations that the detailed router leaves.

    The router writes an empty report when it ends clean, so text without a single violation
    record is refused.
    """
    lines = [line for line in _lines(path) if line.strip()]
    count = sum(1 for line in lines if line.strip().startswith("violation type:"))
    if lines and count == 0:
        raise ReportError(f"{path}: no violation records in {len(lines)} lines")
    return count


def figures(reports):
    reports = Path(reports)
    slack, counts = read_corners(reports / "6_corners.rpt")
    result = {
        "setup_slack_ns": min(slack[(c, "setup")] for c in CORNERS),
        "hold_slack_ns": min(slack[(c, "hold")] for c in CORNERS),
    }
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    result["drc_violations"] = read_drc(reports / "5_route_drc.rpt")
    result["unrouted_nets"] = counts["unrouted nets"]
    result["antenna_violations"] = counts["antenna nets"]
    result.update(read_finish(reports / "6_finish.rpt"))
    result["violations"] = sum(result[part] for part in PARTS)
    return result


def run_flow(work):
    work = Path(work)
    # stale reports of an earlier run must never be read as this one's
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stage, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    # two threads unless the caller sets NUM_CORES, as on the two-core CI machine
    environment = dict(os.environ)
    environment.setdefault("NUM_CORES", "2")
    with open(work / "flow.log", "w") as log:
        done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=log,
                              stderr=subprocess.STDOUT, cwd=ROOT, env=environment)
    return done.returncode


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--reports"]:
        reports = Path(argv[1])
    else:
        base = os.environ.get("SIGNOFF_DIR")
        work = Path(base) / "flow" if base else ROOT / "build" / "flow"
        status = run_flow(work)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"# cpu_s = {used.ru_utime + used.ru_stime:.1f}")
        if status != 0:
            print(f"flow failed with status {status}, see {work / 'flow.log'}", file=sys.stderr)
            return 1
        reports = work / REPORT_DIR
    try:
        result = figures(reports)
    except ReportError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
