#!/usr/bin/env python3
"""Datasheet curves from the folder of one whole sign-off run: python3 doc/plots.py [build/signoff/stelric]"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ss_hot_high", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ss_hot_high": "tab:purple", "ff_hot": "tab:orange"}


def small(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def values(run):
    with open(run / "spec" / "values.csv") as handle:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle)}


def transfer(run, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        points = np.loadtxt(run / "spec" / "model" / corner / "transfer.txt")
        outer = points[:, 0] != 0
        upper.plot(points[:, 0] * 1e15, points[:, 1], color=COLOURS[corner], label=corner)
        lower.plot(points[outer, 0] * 1e15, points[outer, 2], color=COLOURS[corner], marker=".", label=corner)
    upper.set_ylabel("differential output (V)")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.set_ylabel("error against 2 dC Vex / Cf (%)")
    lower.set_xlabel("dC (fF)")
    lower.grid(alpha=0.3)
    small(figure, out / "datasheet_transfer.png")


def noise(run, out):
    table = values(run)
    figure, axes = plt.subplots(figsize=(5, 3))
    levels = [table[("noise", corner)] for corner in CORNERS]
    axes.bar(CORNERS, levels, color=[COLOURS[corner] for corner in CORNERS])
    axes.axhline(0.5, color="grey", linestyle="--", label="limit")
    axes.set_ylabel("input-referred noise (fF rms)")
    axes.legend(fontsize=8)
    small(figure, out / "datasheet_noise.png")


def wakeup(run, out, corner="tt", span=25e-6):
    data = measure.read(run / "spec" / "wakeup" / corner / "wave.txt")
    scale = data["time"]
    fall = measure.crossings(data, "v(pd)", measure.at(data, "v(vdd)", scale[-1]) / 2, -1)[0]
    window = (scale >= fall - 1e-6) & (scale <= fall + span)
    time = (scale[window] - fall) * 1e6
    figure, (logic, analog) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    traces = ((4.5, "v(pd)", "PD"), (3, "v(xfe.xdut.brdy)", "BRDY"), (1.5, "v(valid)", "VALID"), (0, "v(ph1)", "PH1"))
    for offset, name, _ in traces:
        logic.plot(time, data[name][window] / data["v(vdd)"][window] + offset)
    logic.set_yticks([offset + 0.5 for offset, _, _ in traces], [label for _, _, label in traces])
    analog.plot(time, data["v(outp)"][window] - data["v(outn)"][window], color="black")
    analog.set_ylabel("OUTP - OUTN (V)")
    analog.set_xlabel("time after PD falls (us)")
    analog.grid(alpha=0.3)
    small(figure, out / "datasheet_wakeup.png")


def main(arguments):
    run = Path(arguments[0]) if arguments else ROOT / "build/signoff/stelric"
    out = ROOT / "doc"
    transfer(run, out)
    noise(run, out)
    wakeup(run, out)


if __name__ == "__main__":
    main(sys.argv[1:])
