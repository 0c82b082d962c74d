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

# bounds of the budgets with margins; the gain bound is lowered, see the design note
GAIN_DB = 63
BOUNDS = [
    ("gain", ">=", 10 ** (GAIN_DB / 20)),
    ("ugb_hz", ">=", 1.0e6),
    ("pm2_deg", ">=", 65),
    ("pm1_deg", ">=", 65),
    ("noise_v", "<=", 0.42e-3),
]
# the program aims inside every bound by this factor, for the error of the fit
AIM = 1.03
MODELLED = ["gain", "ugb_hz", "pm2_deg", "pm1_deg", "noise_v", "power_w"]
LABELS = {
    "gain": "DC gain (V/V)", "ugb_hz": "PH2 loop crossover (Hz)", "pm2_deg": "PH2 phase margin (deg)",
    "pm1_deg": "PH1 phase margin (deg)", "noise_v": "PH2 output noise (V rms)", "power_w": "OTA power (W)",
}


def figures_of(row):
    values = dict(row)
    values["gain"] = 10 ** (row["gain_db"] / 20)
    return values


def whole(name, value):
    low, high = sweep.RANGES[name]
    step = 2 if name == "n_tail" else 1
    below = max(low, min(high, math.floor(value / step) * step))
    above = max(low, min(high, math.ceil(value / step) * step))
    return sorted({below, above})


def meets(values, bounds):
    return all(values[name] >= bound if sense == ">=" else values[name] <= bound for name, sense, bound in bounds)


def round_sizes(x, models):
    """The whole-finger neighbours of the solution that the models predict inside the bounds, by predicted power."""
    names = list(sweep.RANGES)
    found = []
    for choice in itertools.product(*(whole(name, value) for name, value in zip(names, x))):
        point = np.array(choice, dtype=float)
        predicted = {name: fit.predict(*models[name], point) for name in MODELLED}
        if meets(predicted, BOUNDS):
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
    if simulated["margin_v"] <= 0:
        missed.append("a device is out of saturation")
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
    saturated = figures["margin_v"] > 0
    x = x[saturated]
    values = {name: figures[name][saturated] for name in sweep.FIGURES}
    values["gain"] = 10 ** (values["gain_db"] / 20)
    train, held = fit.split(len(x))
    models, scores = {}, {}
    for name in MODELLED:
        c, a = fit.fit_monomial(x[train], values[name][train])
        models[name] = (c, a)
        scores[name] = fit.r_squared(c, a, x[held], values[name][held])

    ranges = list(sweep.RANGES.values())
    aimed = [(name, sense, bound * AIM if sense == ">=" else bound / AIM) for name, sense, bound in BOUNDS]
    solution, power = gp.solve(models, "power_w", aimed, ranges)
    # the fit's error can put a neighbour that it predicts inside a bound outside it in simulation,
    # so the neighbours are checked in ngspice by predicted power and the first that meets every bound is kept
    tried = []
    for rounded in round_sizes(solution, models):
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
            f"{len(samples)} log-uniform samples (seed {sweep.SEED}) of the ota schematic in the PH2 loop "
            f"(beta 0.081 into 1.76 pF) and the PH1 loop (unity gain into 7.5 pF through S1), typical corner, "
            f"{sweep.VDD} V, CMFB held in one phase, bias lines from ideal nominal unit sources. "
            f"{kept} samples ran, and {len(x)} with every device in saturation were fitted "
            f"({len(train)} for the fit, {len(held)} held out).", "",
            table(["Variable", "Meaning", "Range"], [
                ("f_in", "input pair fingers (4 um, L 1)", sweep.RANGES["f_in"]),
                ("n_tail", "tail units (5 uA each)", sweep.RANGES["n_tail"]),
                ("n_sink", "sink units per side, half of them on CMC", sweep.RANGES["n_sink"]),
                ("f_pc", "PMOS cascode fingers (8 um, L 2)", sweep.RANGES["f_pc"]),
                ("f_nc", "NMOS cascode fingers (4 um, L 0.5)", sweep.RANGES["f_nc"]),
            ]), "",
            "Each source carries n_tail / 2 + n_sink units.", "",
            "## Monomial models", "",
            "Each figure is fitted as c times the product of the variables to the exponents below, "
            "by least squares in log space. R^2 is in log space on the held-out points.", "",
            table(["Figure", "c"] + variables + ["R^2"],
                  [(LABELS[name], f"{models[name][0]:.4g}") + tuple(f"{e:+.3f}" for e in models[name][1])
                   + (f"{scores[name]:.3f}",) for name in MODELLED]), "",
            "## Geometric program", "",
            "Power is minimised under the bounds below, as a linear program in the logarithms of the variables "
            f"(scipy, HiGHS), inside the sampled ranges, aiming {(AIM - 1) * 100:.0f}% inside each bound for the error of the fit. "
            f"The gain bound is {GAIN_DB} dB, below the 70 dB budget, because no sample exceeds "
            f"{values['gain_db'].max():.1f} dB (see the OTA design note).", "",
            table(["Bound", "Value"], [(LABELS[name], f"{sense} {bound:.4g}") for name, sense, bound in BOUNDS]), "",
            table(["Variable", "Solution", "Rounded"],
                  [(name, f"{value:.2f}", rounded[name]) for name, value in zip(variables, solution)]), "",
            "## Check of the rounded sizes", "",
            "Whole-finger neighbours of the solution that the models put inside the bounds, checked in ngspice "
            "in order of predicted power until one meets every bound:", "",
            table(variables + ["Gain (V/V)", "Noise (V rms)", "Power (W)", "Bounds"],
                  [tuple(sizes[name] for name in variables) + (f"{values['gain']:.4g}", f"{values['noise_v']:.4g}",
                   f"{values['power_w']:.4g}", "met" if not missed else "missed") for sizes, values, missed in tried]), "",
            "The kept sizes:", "",
            table(["Figure", "Predicted", "Simulated"],
                  [(LABELS[name], f"{fit.predict(*models[name], point):.4g}", f"{simulated[name]:.4g}")
                   for name in MODELLED]), "",
            f"Smallest saturation margin (vds - vdsat): {simulated['margin_v'] * 1000:.1f} mV.", "",
            ("Every bound is met in simulation." if not misses else "Bounds missed in simulation: " + "; ".join(misses) + "."),
            "",
            ("analog/ota.tcl holds exactly these sizes." if not differ
             else "analog/ota.tcl differs from these sizes in: " + ", ".join(differ) + "."), ""]
    SUMMARY.write_text("\n".join(text))
    print(SUMMARY.read_text())
    if misses or differ:
        sys.exit(1)


if __name__ == "__main__":
    main()
