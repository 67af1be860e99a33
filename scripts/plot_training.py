#!/usr/bin/env python3
import argparse
import json
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

STATES = {3: "offset_cal", 5: "deskew", 6: "eye_centre", 8: "align", 10: "trained", 11: "fault"}


def main():
    parser = argparse.ArgumentParser(description="codes and state of bit 0 against time during training")
    parser.add_argument("trace", nargs="?", default="build/logic/trace_slow.json")
    parser.add_argument("--out", default="doc/plots/training.png")
    parser.add_argument("--title", default="training of bit 0, slow, link model on the model bench's parameters")
    args = parser.parse_args()

    rows = np.array(json.loads(pathlib.Path(args.trace).read_text()), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 6 or len(rows) < 2:
        raise SystemExit(f"{args.trace}: not a training trace")
    time = rows[:, 0] / 1000
    state, walked, trim_even, trim_odd = rows[:, 1], 8 * rows[:, 2] + rows[:, 3], rows[:, 4], rows[:, 5]

    figure, (codes, trims) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    codes.step(time, walked, where="post", color="tab:blue", linewidth=0.8)
    codes.set_ylabel("8 x coarse + fine")
    codes.set_title(args.title, fontsize=9)
    trims.step(time, trim_even, where="post", color="tab:red", linewidth=0.8, label="even slicer")
    trims.step(time, trim_odd, where="post", color="tab:green", linewidth=0.8, label="odd slicer")
    trims.set_ylabel("trim code")
    trims.set_xlabel("time from reset release (us)")
    trims.legend(fontsize=7, loc="lower right")

    # state names at the start of each state
    changes = np.flatnonzero(np.diff(state, prepend=-1))
    for count, index in enumerate(changes):
        name = STATES.get(int(state[index]))
        if name:
            for axes in (codes, trims):
                axes.axvline(time[index], color="grey", linewidth=0.4)
            codes.text(time[index] + 0.3, 235 - 30 * (count % 3), name, fontsize=7, color="dimgrey")
    figure.tight_layout()
    figure.savefig(args.out, dpi=90)


if __name__ == "__main__":
    main()
