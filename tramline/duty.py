import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
BUDGET_PS = 10.0


@dataclass
class Spread:
    count: int
    worst: float
    worst_sample: str
    mean: float
    sigma: float
    worst_drift: float


def read_figures(text, names=("duty_ps", "drift_ps")):
    """The last value printed for each name in a run log; a missing or non-finite one is an error."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in names:
            found[name] = value
    figures = {}
    for name in names:
        if name not in found:
            raise ValueError(f"no {name} in the log")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[name]!r}") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"{name} is not finite")
    return figures


def summarise(samples):
    """Worst, mean and sigma of the duty error over {sample: figures}; worst is the largest magnitude."""
    if len(samples) < 2:
        raise ValueError("a spread needs two samples or more")
    duty = {sample: figures["duty_ps"] for sample, figures in samples.items()}
    worst_sample = max(duty, key=lambda sample: abs(duty[sample]))
    return Spread(count=len(duty), worst=duty[worst_sample], worst_sample=worst_sample,
                  mean=statistics.fmean(duty.values()), sigma=statistics.stdev(duty.values()),
                  worst_drift=max((figures["drift_ps"] for figures in samples.values()), key=abs))


def sample_number(folder):
    match = re.search(r"sample_(\d+)$", folder.name)
    return int(match[1]) if match else 0


def read_corner(folder):
    """Figures of every sample run under folder, and the samples whose log gave none."""
    samples, failed = {}, []
    runs = sorted(Path(folder).glob("spec/clock_duty/*/run.log"), key=lambda log: sample_number(log.parent))
    for log in runs:
        name = f"sample {sample_number(log.parent)}"
        try:
            samples[name] = read_figures(log.read_text(errors="replace"))
        except ValueError as error:
            failed.append(f"{name}: {error}")
    return samples, failed


def main(argv):
    root, corners = Path(argv[0]), argv[1:]
    lines = ["| corner | samples | worst duty error (ps) | worst sample | mean (ps) | sigma (ps) | worst drift (ps) | failed |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    for corner in corners:
        samples, failed = read_corner(root / corner)
        if len(samples) < 2:
            lines.append(f"| {corner} | {len(samples)} | | | | | | {len(failed)} |")
            misses.append(f"{corner}: {len(samples)} samples gave a figure")
        else:
            spread = summarise(samples)
            lines.append(f"| {corner} | {spread.count} | {spread.worst:.2f} | {spread.worst_sample} | {spread.mean:.2f} "
                         f"| {spread.sigma:.2f} | {spread.worst_drift:.2f} | {len(failed)} |")
            if abs(spread.worst) > BUDGET_PS:
                misses.append(f"{corner}: {spread.worst_sample} has {spread.worst:.2f} ps against +-{BUDGET_PS:g} ps")
        misses += [f"{corner}, {line}" for line in failed]
    print("\n".join(lines))
    for miss in misses:
        print(f"miss: {miss}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
