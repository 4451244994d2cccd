#!/usr/bin/env python3
"""Datasheet plots from a sign-off run."""

import argparse
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")


def figure():
    plot, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    axes.grid(True, alpha=0.3)
    return plot, axes


def finish(plot, axes, labels, path, legend="best"):
    xlabel, ylabel, title = labels
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.legend(loc=legend, fontsize=8)
    plot.tight_layout()
    plot.savefig(path)


def powerup(run, out):
    table = measure.read_columns(run / "powerup" / "tt" / "powerup.txt", 6)
    time, vout, _, load, enable, ready = table.T
    plot, axes = figure()
    axes.plot(time * 1e6, vout, label="VOUT")
    axes.plot(time * 1e6, ready / ready.max() * 0.5, label="READY (scaled)")
    axes.plot(time * 1e6, load * 10, label="load (10 V/A)")
    finish(plot, axes, ("time (us)", "V", "Power-up with trim and load staircase, tt, drawn core"), out / "powerup_tt.png", "lower right")


def phase_margin(run, out):
    plot, axes = figure()
    for corner in CORNERS:
        rows = measure.stability(run / "stability" / corner / "loop.txt")
        loads = np.array([row[0] for row in rows])
        margins = np.array([row[1] for row in rows])
        axes.semilogx(np.maximum(loads, 10e-6) * 1e3, margins, marker="o", label=corner)
    axes.axhline(45, color="k", linewidth=0.8)
    finish(plot, axes, ("load (mA); no load drawn at 0.01 mA", "phase margin (deg)", "Main-loop phase margin over load, drawn core"),
           out / "phase_margin.png")


def loadstep(run, out):
    plot, axes = figure()
    for corner in CORNERS:
        table = measure.read_columns(run / "loadstep" / corner / "loadstep.txt", 3)
        inside = (table[:, 0] > 38e-6) & (table[:, 0] < 46e-6)
        axes.plot(table[inside, 0] * 1e6, table[inside, 1], label=corner)
    finish(plot, axes, ("time (us); 0.5 to 50 mA in 1 us from 40 us", "VOUT (V)", "Load step, drawn core"), out / "loadstep.png")


def psrr(run, out):
    plot, axes = figure()
    for corner in [corner for corner in CORNERS if (run / "psrr" / corner).is_dir()] or CORNERS:
        table = measure.read_columns(run / "psrr" / corner / "psrr.txt", 2)
        axes.semilogx(table[:, 0], table[:, 1], label=corner)
    axes.axhline(40, color="k", linewidth=0.8)
    finish(plot, axes, ("frequency (Hz)", "rejection from VIN (dB)", "Input rejection at 50 mA, drawn core"), out / "psrr.png",
           "lower left")


def accuracy(run, out):
    record = json.loads((run / "model_spread" / "tt" / "model.json").read_text())
    plot, axes = figure()
    bins = np.linspace(0, 2.0, 41)
    axes.hist(record["trimmed_worst_pct"], bins=bins, alpha=0.7, label="trimmed and run at 27 C")
    axes.hist(record["crossed_worst_pct"], bins=bins, alpha=0.7, label="trimmed at 27 C, run at 125 C")
    axes.axvline(2.0, color="k", linewidth=0.8)
    finish(plot, axes, ("worst |VOUT - 1.2 V| over 0-50 mA (%)", "parts of 2000",
                        "Trimmed DC accuracy, model at tt, drawn core"), out / "accuracy.png")


def noise(run, out):
    plot, axes = figure()
    for load in ("0ma", "10ma", "50ma"):
        table = np.loadtxt(run / "model_spread" / "tt" / "noise" / f"noise_spectrum_{load}.csv", delimiter=",", skiprows=1)
        axes.loglog(table[:, 0], table[:, 1], label=load.replace("ma", " mA"))
    finish(plot, axes, ("frequency (Hz)", "output noise (nV/rtHz)", "Output noise estimate from .noise, tt, drawn core"),
           out / "noise.png")


STEPS = (powerup, phase_margin, loadstep, psrr, accuracy, noise)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the spec folder of a sign-off run, such as build/signoff/pufferrail/spec")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--only", nargs="+", choices=[step.__name__ for step in STEPS], help="plot these curves alone")
    arguments = parser.parse_args()
    run, out = pathlib.Path(arguments.run), pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for step in STEPS:
        if arguments.only and step.__name__ not in arguments.only:
            continue
        print(f"plotting {step.__name__}")
        step(run, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
