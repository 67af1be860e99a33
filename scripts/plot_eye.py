#!/usr/bin/env python3
import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from tramline.eye import eye
from tramline.lane_deck import COMPARED, LAUNCH, SETTLE, signal
from tramline.prbs import prbs7
from tramline.stimulus import UI
from tramline.wrdata import read_wrdata

DEFAULT_DATA = "build/signoff/tram_line/spec/lane/slow/lane.txt"


def main():
    parser = argparse.ArgumentParser(description="eye at the tia output against the replica, from a lane run")
    parser.add_argument("data", nargs="?", default=DEFAULT_DATA)
    parser.add_argument("--out", default="doc/plots/eye_slow.png")
    parser.add_argument("--title", default="slow, transistor lane on trained codes, schematic")
    args = parser.parse_args()

    waves = read_wrdata(args.data)
    time, value = waves["time"], signal(waves)
    bits = prbs7(SETTLE + COMPARED)
    opening = eye(time, value, bits, UI, LAUNCH, settle_bits=SETTLE)

    # two UI a trace, centred on the eye
    figure, axes = plt.subplots(figsize=(6, 4))
    offset = LAUNCH + opening.delay + opening.centre - UI
    grid = np.linspace(0, 2 * UI, 201)
    for k in range(SETTLE, SETTLE + COMPARED - 2):
        start = offset + k * UI
        axes.plot(grid * 1e12, np.interp(start + grid, time, value) * 1e3, color="tab:blue",
                  linewidth=0.4, alpha=0.5)
    axes.axvline(UI * 1e12, color="grey", linewidth=0.5)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("replica minus tia output (mV)")
    axes.set_title(f"{args.title}: {opening.height * 1e3:.0f} mV, {opening.width:.2f} UI, "
                   f"{COMPARED} bits", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    main()
