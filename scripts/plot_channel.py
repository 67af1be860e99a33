#!/usr/bin/env python3
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

DEFAULT_DATA = "build/signoff/tram_line.sim.channel/spec/channel/typ/channel_loss.txt"


def main():
    parser = argparse.ArgumentParser(description="plot the channel loss written by benches/channel.sp")
    parser.add_argument("data", nargs="?", default=DEFAULT_DATA)
    parser.add_argument("--out", default="doc/plots/channel_loss.png")
    args = parser.parse_args()

    # wrdata writes a frequency column before each vector
    table = np.loadtxt(args.data, ndmin=2)
    if table.shape[1] != 4:
        sys.exit(f"{args.data}: expected 4 columns, found {table.shape[1]}")
    frequency = table[:, 0]

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogx(frequency / 1e9, table[:, 1], label="far pad alone")
    axes.semilogx(frequency / 1e9, table[:, 3], label="into the tia")
    axes.axvline(1.0, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("transfer relative to dc (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)


if __name__ == "__main__":
    main()
