#!/usr/bin/env python3
import itertools
import math
import re
import sys
from pathlib import Path

import numpy as np

import fit
import gp
import netlist
import sweep

SUMMARY = sweep.ROOT / "sizing" / "summary.md"
SWEEP_FILE = sweep.BUILD / "sweep.csv"

# bounds of the budgets: 70 dB at mid-swing, 63 dB at full scale at ss_hot, settling, margins, and an
# input-referred noise at tt that leaves the noise row 12% for the step to ss_hot and 5% to spare
BOUNDS = [
    ("gain", ">=", 10 ** (70 / 20)),
    ("gain_fs", ">=", 10 ** (63 / 20)),
    ("ugb_hz", ">=", 1.0e6),
    ("pm2_deg", ">=", 65),
    ("pm1_deg", ">=", 65),
    ("noise_ff", "<=", 0.41),
]
MODELLED = ["gain", "gain_fs", "ugb_hz", "pm2_deg", "pm1_deg", "noise_v", "noise_ff", "power_w"]
LABELS = {
    "gain": "DC gain, tt (V/V)", "gain_fs": "Gain at full scale, ss_hot (V/V)", "ugb_hz": "PH2 loop crossover (Hz)",
    "pm2_deg": "PH2 phase margin (deg)", "pm1_deg": "PH1 phase margin (deg)", "noise_v": "PH2 output noise (V rms)",
    "noise_ff": "Input-referred noise per sample, tt (fF)",
    "power_w": "OTA power (W)",
}


def figures_of(row):
    values = dict(row)
    values["gain"] = 10 ** (row["gain_db"] / 20)
    values["gain_fs"] = 10 ** (row["gain_fs_db"] / 20)
    return values


def held_errors(model, x, y):
    """RMS and largest relative error of a fit on held-out points, both in log space."""
    error = np.log(fit.predict(*model, x)) - np.log(y)
    return float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(error)))


def whole(name, value):
    low, high = sweep.RANGES[name]
    step = 2 if name in ("n_tail", "f_in") else 1
    below = max(low, min(high, math.floor(value / step) * step))
    above = max(low, min(high, math.ceil(value / step) * step))
    return sorted({below, above})


def meets(values, bounds):
    return all(values[name] >= bound if sense == ">=" else values[name] <= bound for name, sense, bound in bounds)


def round_sizes(x, models, bounds):
    """The whole-finger neighbours of the solution that the models predict inside the bounds, by predicted power."""
    names = list(sweep.RANGES)
    found = []
    for choice in itertools.product(*(whole(name, value) for name, value in zip(names, x))):
        point = np.array(choice, dtype=float)
        predicted = {name: fit.predict(*models[name], point) for name in MODELLED}
        if meets(predicted, bounds):
            found.append((predicted["power_w"], dict(zip(names, (int(value) for value in choice)))))
    if not found:
        raise SystemExit("no whole-finger neighbour of the solution meets the bounds")
    return [sizes for _, sizes in sorted(found, key=lambda pair: pair[0])]


def misses_of(simulated):
    missed = []
    for name, sense, bound in BOUNDS:
        value = simulated[name]
        if (sense == ">=" and value < bound) or (sense == "<=" and value > bound):
            missed.append(f"{LABELS[name]} {value:.4g} against {sense} {bound:.4g}")
    return missed


def signed_off_sizes():
    """Finger counts of the ota netlist that is signed off."""
    text = (sweep.ROOT / "build/xschem/ota.spice").read_text()
    counts = {}
    for name, (finger, _, param) in netlist.DEVICES.items():
        match = re.search(rf"^{name} .*?\bnf=(\d+)", text, re.M)
        if match is None:
            raise SystemExit(f"{name} not found in build/xschem/ota.spice")
        counts[param] = int(match.group(1))
    bias = (sweep.ROOT / "build/xschem/bias.spice").read_text()
    match = re.search(rf"^{netlist.FOLD_RESISTOR} .*?\bL=([0-9.]+)", bias, re.M)
    if match is None:
        raise SystemExit(f"{netlist.FOLD_RESISTOR} not found in build/xschem/bias.spice")
    counts["l_fold"] = int(round(float(match.group(1))))
    return counts


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def main():
    samples = sweep.draw()
    rows = sweep.simulate(samples)
    kept = sweep.write_csv(SWEEP_FILE, samples, rows)
    if kept < 0.8 * len(samples):
        raise SystemExit(f"only {kept} of {len(samples)} samples ran, see {sweep.BUILD}")

    x, figures = fit.read_sweep(SWEEP_FILE, list(sweep.RANGES), sweep.FIGURES)
    values = figures_of(figures)
    train, held = fit.split(len(x))
    models, scores, errors = {}, {}, {}
    for name in MODELLED:
        c, a = fit.fit_monomial(x[train], values[name][train])
        models[name] = (c, a)
        scores[name] = fit.r_squared(c, a, x[held], values[name][held])
        errors[name] = held_errors(models[name], x[held], values[name][held])

    # every bound is aimed inside by the held-out rms error of its fit; the ngspice check below covers the rest
    ranges = list(sweep.RANGES.values())
    aim = {name: math.exp(errors[name][0]) for name, _, _ in BOUNDS}
    aimed = [(name, sense, bound * aim[name] if sense == ">=" else bound / aim[name]) for name, sense, bound in BOUNDS]
    solution, power = gp.solve(models, "power_w", aimed, ranges)
    # the fit's error can put a neighbour that it predicts inside a bound outside it in simulation,
    # so the neighbours are checked in ngspice by predicted power and the first that meets every bound is kept
    tried = []
    for rounded in round_sizes(solution, models, BOUNDS):
        checked = sweep.simulate([rounded], workers=1)[0]
        if checked is None or any(checked.get(name) is None for name in sweep.FIGURES):
            raise SystemExit("the check of the rounded sizes did not run")
        simulated = figures_of(checked)
        misses = misses_of(simulated)
        tried.append((rounded, simulated, misses))
        if not misses:
            break
    point = np.array([rounded[name] for name in sweep.RANGES], dtype=float)

    ota = signed_off_sizes()
    expected = netlist.derived(rounded)
    differ = sorted(name for name in ota if ota[name] != expected[name])

    variables = list(sweep.RANGES)
    text = ["# OTA sizing summary", "",
            "Generated by `make sizing` (sizing/run.py). Do not edit.", "",
            "## Sweep", "",
            f"{len(samples)} log-uniform samples (seed {sweep.SEED}) of the ota schematic with its cascode boosters, "
            "biased by the bias block's own schematic at each corner. At tt (1.8 V, 27 C) each sample runs in the "
            "PH2 loop (beta 0.081 into 1.76 pF) and the PH1 loop (unity gain into 7.5 pF through S1), with the CMFB "
            "held in one phase. At ss_hot (1.62 V, 125 C, resistors and capacitors low) a dc loop holds the outputs "
            f"at full scale ({sweep.FULL_SCALE / 2:g} V a side), and the differential gain is taken there with the "
            f"common-mode loop closed. {kept} samples ran at both corners and every one is fitted "
            f"({len(train)} for the fit, {len(held)} held out).", "",
            table(["Variable", "Meaning", "Range"], [
                ("f_in", "input pair fingers (4 um, L 1)", sweep.RANGES["f_in"]),
                ("n_tail", "tail units (5 uA each)", sweep.RANGES["n_tail"]),
                ("n_sink", "sink units per side, all on CMC", sweep.RANGES["n_sink"]),
                ("f_pc", "PMOS cascode fingers (8 um, L 1)", sweep.RANGES["f_pc"]),
                ("f_nc", "NMOS cascode fingers (4 um, L 0.5)", sweep.RANGES["f_nc"]),
                ("l_fold", "length of R3 in um, which sets the fold headroom VDD - VPS", sweep.RANGES["l_fold"]),
            ]), "",
            "Each source carries n_tail / 2 + n_sink units.", "",
            "The input-referred noise per sample at tt adds, in power, the PH2 output noise and the noise of the PH1 "
            "loop at the summing nodes, which is frozen there and reaches the output times (Csum + Cf) / Cf, with the "
            "input pair's gate capacitance taken from the operating point, and refers the sum to the input by "
            "Cf / 2 Vex. It leaves out the kT/C noise of the feedback plates, about 0.04 fF.", "",
            "## Monomial models", "",
            "Each figure is fitted as c times the product of the variables to the exponents below, "
            "by least squares in log space. R^2 and the errors are in log space on the held-out points, "
            "given as relative errors.", "",
            table(["Figure", "c"] + variables + ["R^2", "RMS error", "Largest error"],
                  [(LABELS[name], f"{models[name][0]:.4g}") + tuple(f"{e:+.3f}" for e in models[name][1])
                   + (f"{scores[name]:.3f}", f"{errors[name][0] * 100:.1f}%", f"{errors[name][1] * 100:.1f}%")
                   for name in MODELLED]), "",
            "## Geometric program", "",
            "Power is minimised under the bounds below, as a linear program in the logarithms of the variables "
            "(scipy, HiGHS), inside the sampled ranges. Each bound is aimed inside by the held-out RMS error "
            "of its fit.", "",
            table(["Bound", "Value", "Aimed at"],
                  [(LABELS[name], f"{sense} {bound:.4g}", f"{sense} {target:.4g}")
                   for (name, sense, bound), (_, _, target) in zip(BOUNDS, aimed)]), "",
            table(["Variable", "Solution", "Rounded"],
                  [(name, f"{value:.2f}", rounded[name]) for name, value in zip(variables, solution)]), "",
            "## Check of the rounded sizes", "",
            "Whole-finger neighbours of the solution that the models put inside the aimed bounds, checked in ngspice "
            "at both corners in order of predicted power until one meets every bound:", "",
            table(variables + ["Gain tt (V/V)", "Gain full scale (V/V)", "PH1 margin (deg)", "Power (W)", "Bounds"],
                  [tuple(sizes[name] for name in variables) + (f"{values['gain']:.4g}", f"{values['gain_fs']:.4g}",
                   f"{values['pm1_deg']:.3g}", f"{values['power_w']:.4g}", "met" if not missed else "missed")
                   for sizes, values, missed in tried]), "",
            "The kept sizes:", "",
            table(["Figure", "Predicted", "Simulated"],
                  [(LABELS[name], f"{fit.predict(*models[name], point):.4g}", f"{simulated[name]:.4g}")
                   for name in MODELLED]), "",
            f"Smallest vds - vdsat of the stacked devices at full scale at ss_hot: {simulated['margin_fs_v'] * 1000:.1f} mV. "
            "It is reported and not bounded, because the boosted cascodes keep their gain below saturation and the "
            "full-scale gain bounds the swing.", "",
            ("Every bound is met in simulation." if not misses else "Bounds missed in simulation: " + "; ".join(misses) + "."),
            "",
            ("analog/ota.tcl and analog/bias.tcl hold exactly these sizes." if not differ
             else "analog/ota.tcl and analog/bias.tcl differ from these sizes in: " + ", ".join(differ) + "."), ""]
    SUMMARY.write_text("\n".join(text))
    print(SUMMARY.read_text())
    if misses or differ:
        sys.exit(1)


if __name__ == "__main__":
    main()
