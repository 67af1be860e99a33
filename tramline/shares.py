"""Wall seconds of each bench's runs in a sign-off folder, as that bench's share of the run.

Every bench run is one single-threaded ngspice or Python job, so on a machine with a core for
each job its wall time stands for its CPU time. A command's span is the time from its .cmd file,
written at its start, to its log, written at its end.
"""

import sys
from collections import defaultdict
from pathlib import Path


# a deck's run writes run.log, a command's command.log
RUN_LOGS = ("run.log", "command.log")


class SharesError(ValueError):
    pass


def command_spans(folder, recursive=True):
    """(log path, seconds) of every command in the folder, from each X.cmd to its log X."""
    folder = Path(folder)
    found = folder.rglob("*.cmd") if recursive else folder.glob("*.cmd")
    spans = []
    for start in sorted(found):
        log = start.with_suffix("")
        if not log.is_file():
            raise SharesError(f"{start}: no log beside it, so the command did not finish")
        seconds = log.stat().st_mtime - start.stat().st_mtime
        if seconds < 0:
            raise SharesError(f"{log}: written before its command")
        spans.append((log, seconds))
    return spans


def shares(root):
    """Seconds and count of runs for each bench of one signoff folder, and for each fault whole."""
    root = Path(root)
    if not (root / "report.json").is_file():
        raise SharesError(f"{root}: no report.json, so no finished signoff run")
    totals = defaultdict(float)
    runs = defaultdict(int)
    spec = root / "spec"
    if spec.is_dir():
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for log, seconds in command_spans(bench):
                totals[bench.name] += seconds
                runs[bench.name] += log.name in RUN_LOGS
    faults = root / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            # the fault's own patch, build and run commands span its nested run
            for log, seconds in command_spans(fault, recursive=False):
                totals[f"fault {fault.name}"] += seconds
                runs[f"fault {fault.name}"] += log.name in RUN_LOGS
    if not totals:
        raise SharesError(f"{root}: no bench or fault run found")
    return {name: (totals[name], runs[name]) for name in totals}


def main(argv=None):
    folders = sys.argv[1:] if argv is None else argv
    if not folders:
        print("usage: python3 -m tramline.shares build/signoff/NAME ...", file=sys.stderr)
        return 2
    try:
        for folder in folders:
            table = shares(folder)
            print(f"{Path(folder).name}: {sum(s for s, _ in table.values()) / 60:.1f} minutes of runs")
            for name, (seconds, count) in sorted(table.items(), key=lambda item: -item[1][0]):
                print(f"  {name:40s} {count:4d} runs {seconds / 60:7.1f} min")
    except SharesError as error:
        print(f"shares failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
