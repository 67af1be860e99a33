#!/usr/bin/env python3
import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import bench, parameters, stateye


def main():
    parser = argparse.ArgumentParser(description="bathtub and statistical eye of the model at one corner")
    parser.add_argument("link", type=pathlib.Path, help="the model bench's link_CORNER.json")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/plots"))
    args = parser.parse_args()

    data = parameters.read(args.link)
    corner = data["corner"]
    noise = data["noise_mv_rms"] * 1e-3
    jitter = data["jitter_ps_rms"] * 1e-12
    duty = abs(data["duty_ps"]) * 1e-12
    pulses = bench.stat_pulses(data)
    opening = stateye.peak_distortion(pulses)
    instants, rates = stateye.bathtub(pulses, opening.level, noise, jitter, duty)
    phase = (instants - opening.centre) / pulses.ui

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogy(phase, np.maximum(rates, 1e-18))
    axis.axhline(stateye.TARGET, color="grey", linewidth=0.8)
    axis.set_ylim(1e-18, 1)
    axis.set_xlabel("sampling instant against the eye centre (UI)")
    axis.set_ylabel("bit error rate")
    axis.set_title(f"{corner}, model estimate, {data['noise_mv_rms']:g} mV rms noise, "
                   f"{data['jitter_ps_rms']:g} ps rms jitter", fontsize=9)
    figure.tight_layout()
    args.out.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out / f"bathtub_{corner}.png")

    thresholds = opening.level + np.linspace(-0.4, 0.4, 161)
    instants, rates = stateye.contour(pulses, thresholds, noise, jitter, duty)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    levels = np.log10(np.clip(rates, 1e-18, 1))
    shown = axis.contourf((instants - opening.centre) / pulses.ui, (thresholds - opening.level) * 1e3, levels,
                          levels=np.arange(-18, 0.5, 2), cmap="viridis", extend="both")
    axis.contour((instants - opening.centre) / pulses.ui, (thresholds - opening.level) * 1e3, levels,
                 levels=[-12], colors="white", linewidths=1)
    figure.colorbar(shown, ax=axis, label="log10 of the error rate")
    axis.set_xlabel("sampling instant against the eye centre (UI)")
    axis.set_ylabel("threshold against the centre (mV)")
    axis.set_title(f"{corner}, statistical eye at the slicer input, model", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out / f"stat_eye_{corner}.png")


if __name__ == "__main__":
    main()
