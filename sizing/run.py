#!/usr/bin/env python3
import itertools
import math
import re
import sys

import numpy as np

import fit
import gp
import netlist
import sweep

SUMMARY = sweep.ROOT / "sizing" / "summary.md"
SWEEP_FILE = sweep.BUILD / "sweep.csv"

# a saturation margin can be negative, so its monomial is fitted to the margin plus this shift, close to the
# vds,sat of the sources and sinks at ss_hot, which makes the shifted margin nearly proportional to the resistor
SHIFT = 0.2

# power at tt, gain at mid-swing at tt and at full scale at ss_hot, settling, loop margins and the saturation
# margins of the sources and sinks at full scale at ss_hot
BOUNDS = [
    ("power_w", "<=", 0.3e-3),
    ("gain", ">=", 10 ** (70 / 20)),
    ("gain_fs", ">=", 10 ** (64 / 20)),
    ("ugb_hz", ">=", 1.0e6),
    ("pm2_deg", ">=", 65),
    ("pm1_deg", ">=", 65),
    ("pm_pboost", ">=", 60),
    ("pm_nboost", ">=", 60),
    ("margin_src", ">=", 0.03 + SHIFT),
    ("margin_sink", ">=", 0.03 + SHIFT),
]
OBJECTIVE = "noise_ff"
MODELLED = [OBJECTIVE] + [name for name, _, _ in BOUNDS]
# the sampled region's own limit, an exact monomial of the variables that is never aimed
SPLIT = (0.5, np.array([1.0 if name == "n_tail" else -1.0 if name == "n_sink" else 0.0 for name in sweep.RANGES]))
REGION = [("split", "<=", sweep.MAX_SPLIT)]
LABELS = {
    "noise_ff": "Input-referred noise per sample, tt (fF)", "power_w": "OTA power, tt (W)",
    "gain": "DC gain, tt (V/V)", "gain_fs": "Gain at full scale, ss_hot (V/V)", "ugb_hz": "PH2 loop crossover, tt (Hz)",
    "pm2_deg": "PH2 phase margin, tt (deg)", "pm1_deg": "PH1 phase margin, tt (deg)",
    "pm_pboost": "PMOS booster loop margin, tt and ss_hot (deg)",
    "pm_nboost": "NMOS booster loop margin, tt and ss_hot (deg)",
    "margin_src": "Source saturation margin, full scale, ss_hot", "margin_sink": "Sink saturation margin, full scale, ss_hot",
}
# the fitted figure of a saturation margin carries the shift
MODEL_LABELS = dict(LABELS, margin_src="Source saturation margin + 0.2 V (V)",
                    margin_sink="Sink saturation margin + 0.2 V (V)")
MILLIVOLTS = ("margin_src", "margin_sink")

# a variable that the program leaves on an end of its range, and the physical reason that the range stops there
END_REASONS = {
    ("n_sink", "low"): "a sink of less than one unit would need a unit of its own in the bias block",
}
MEANINGS = {
    "f_in": "input pair fingers (4 um, L 1)",
    "n_tail": "tail units (NMOS unit W 4 L 1)",
    "n_sink": "sink units a side, all on CMC",
    "f_pc": "PMOS cascode fingers (8 um, L 1)",
    "l_fold": "length of R3 in um, which sets the fold headroom VDD - VPS (R3B takes the rest of 36 um)",
    "l_sink": "length of R2 in um, which sets the sink headroom VNS",
}
CHECKED = 6


def figures_of(row):
    """The modelled figures of a sweep row: gains in V/V, the shifted saturation margins, and the lower booster
    margin of each kind over the two corners."""
    values = dict(row)
    values["gain"] = 10 ** (np.asarray(row["gain_db"]) / 20)
    values["gain_fs"] = 10 ** (np.asarray(row["gain_fs_db"]) / 20)
    values["margin_src"] = np.asarray(row["margin_src_v"]) + SHIFT
    values["margin_sink"] = np.asarray(row["margin_sink_v"]) + SHIFT
    values["pm_pboost"] = np.minimum(row["pm_pboost_tt_deg"], row["pm_pboost_hot_deg"])
    values["pm_nboost"] = np.minimum(row["pm_nboost_tt_deg"], row["pm_nboost_hot_deg"])
    return values


def held_errors(model, x, y):
    """RMS and largest relative error of a fit on held-out points, both in log space."""
    error = np.log(fit.predict(*model, x)) - np.log(y)
    return float(np.sqrt(np.mean(error ** 2))), float(np.max(np.abs(error)))


def meets(values, bounds):
    return all(values[name] >= bound if sense == ">=" else values[name] <= bound for name, sense, bound in bounds)


def misses_of(values, bounds=BOUNDS):
    missed = []
    for name, sense, bound in bounds:
        value = float(values[name])
        if (sense == ">=" and value < bound) or (sense == "<=" and value > bound):
            missed.append(f"{LABELS[name]} {shown(name, value)} against {sense} {shown(name, bound)}")
    return missed


def shown(name, value):
    if name in MILLIVOLTS:
        return f"{(value - SHIFT) * 1000:.1f} mV"
    return f"{value:.4g}"


def best_swept(samples, rows, bounds=BOUNDS):
    """The swept sample of least noise that meets every bound in simulation, or None."""
    best = None
    for sizes, row in zip(samples, rows):
        if not sweep.complete(row):
            continue
        values = figures_of(row)
        if meets(values, bounds) and (best is None or values[OBJECTIVE] < best[1][OBJECTIVE]):
            best = (sizes, values)
    return best


def whole(name, value):
    """The allowed values either side of a variable's solution."""
    low, high = sweep.RANGES[name]
    step = sweep.STEPS[name]
    below = max(low, min(high, math.floor(value / step + 1e-9) * step))
    above = max(low, min(high, math.ceil(value / step - 1e-9) * step))
    return sorted({sweep.snap(name, below), sweep.snap(name, above)})


def neighbours(x, models, bounds):
    """The allowed neighbours of the solution that the models put inside the bounds, by predicted noise."""
    names = list(sweep.RANGES)
    found = []
    for choice in itertools.product(*(whole(name, value) for name, value in zip(names, x))):
        point = np.array(choice, dtype=float)
        predicted = {name: fit.predict(*models[name], point) for name in MODELLED + ["split"]}
        if meets(predicted, bounds + REGION):
            found.append((predicted[OBJECTIVE], dict(zip(names, choice))))
    return [sizes for _, sizes in sorted(found, key=lambda pair: pair[0])]


def drawn_sizes():
    """The variables of the drawn ota and bias schematics."""
    text = (sweep.ROOT / "build/xschem/ota.spice").read_text()
    counts = {}
    for name, (_, _, param) in netlist.DEVICES.items():
        match = re.search(rf"^{name} .*?\bnf=(\d+)", text, re.M)
        if match is None:
            raise SystemExit(f"{name} not found in build/xschem/ota.spice")
        counts.setdefault(param, set()).add(int(match.group(1)))
    uneven = [param for param, values in counts.items() if len(values) != 1]
    if uneven:
        raise SystemExit("the two halves of the drawn ota differ in " + ", ".join(uneven))
    sizes = {param: values.pop() for param, values in counts.items()}
    lengths = netlist.drawn_lengths((sweep.ROOT / "build/xschem/bias.spice").read_text())
    sizes["l_fold"], sizes["l_sink"] = lengths["l_fold"], lengths["l_sink"]
    if netlist.derived(sizes)["f_src"] != sizes["f_src"]:
        raise SystemExit(f"the drawn sources have {sizes['f_src']} fingers, not those of half the tail plus the sink")
    return {name: sizes[name] for name in list(sweep.RANGES) + list(sweep.FIXED)}


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def fitted(x, values, train, held):
    models, scores, errors = {"split": SPLIT}, {}, {}
    for name in MODELLED:
        c, a = fit.fit_monomial(x[train], values[name][train])
        models[name] = (c, a)
        scores[name] = fit.r_squared(c, a, x[held], values[name][held])
        errors[name] = held_errors(models[name], x[held], values[name][held])
    return models, scores, errors


def at_ends(solution):
    ends = []
    for (name, (low, high)), value in zip(sweep.RANGES.items(), solution):
        if value <= low * 1.01:
            ends.append((name, "low"))
        elif value >= high * 0.99:
            ends.append((name, "high"))
    return ends


def beyond(name, end, value, limit=None):
    """Up to two values of a variable past an end of its range, a quarter and a half again as far out, on its step
    and short of a physical limit."""
    step = sweep.STEPS[name]
    found = []
    for factor in ((1.25, 1.5) if end == "high" else (0.8, 2 / 3)):
        moved = max(step, round(value * factor / step) * step)
        if limit is not None:
            moved = min(moved, limit) if end == "high" else max(moved, limit)
        moved = int(moved) if float(step).is_integer() else float(moved)
        if moved != value and moved not in found:
            found.append(moved)
    return found


def scan_verdict(name, kept, scanned, allowance):
    """Whether a point past a range end beats the kept point in simulation by more than the allowance."""
    better = [sizes for sizes, values in scanned
              if not misses_of(values) and values[OBJECTIVE] * (1 + allowance) < kept[OBJECTIVE]]
    if better:
        return (f"A point past the end is quieter by more than {allowance * 100:.1f}% and meets every bound, so the "
                f"range of {name} must be widened and the sweep run again.")
    return (f"No point past the end is quieter than the kept sizes by more than {allowance * 100:.1f}% while it "
            "meets every bound, so the end does not limit the result.")


def main():
    samples = sweep.draw()
    report(samples, sweep.simulate(samples))


def report(samples, rows):
    kept = sweep.write_csv(SWEEP_FILE, samples, rows)
    if kept < 0.8 * len(samples):
        raise SystemExit(f"only {kept} of {len(samples)} samples ran, see {sweep.BUILD}")

    x, figures = fit.read_sweep(SWEEP_FILE, list(sweep.RANGES), sweep.FIGURES)
    values = figures_of(figures)
    train, held = fit.split(len(x))
    models, scores, errors = fitted(x, values, train, held)

    # every bound is aimed inside by the held-out rms error of its fit, and the ngspice check covers the rest
    ranges = list(sweep.RANGES.values())
    aim = {name: math.exp(errors[name][0]) for name, _, _ in BOUNDS}
    aimed = [(name, sense, bound * aim[name] if sense == ">=" else bound / aim[name]) for name, sense, bound in BOUNDS]
    least, least_noise = gp.solve(models, OBJECTIVE, aimed + REGION, ranges)

    # the noise is nearly flat in several variables, so the least-noise vertex puts them on range ends by
    # accident. noise within the fit's own error of the least cannot be told apart, so that freedom is spent
    # on the smallest slack of the bounds, counted in fit errors
    allowance = math.exp(errors[OBJECTIVE][0]) - 1
    allowed = least_noise * (1 + allowance)
    solution, slack = gp.centre(models, OBJECTIVE, allowed, BOUNDS, [errors[name][0] for name, _, _ in BOUNDS],
                                ranges, fixed=REGION)
    predicted_noise = fit.predict(*models[OBJECTIVE], solution)
    ends = at_ends(solution)

    # the fit's error can put a neighbour that it predicts inside a bound outside it in simulation, so the
    # quietest neighbours are simulated with the drawn sizes, and the quietest that meets every bound is kept
    candidates = neighbours(solution, models, BOUNDS)[:CHECKED]
    if not candidates:
        raise SystemExit("no neighbour of the solution is predicted inside the bounds")
    drawn = drawn_sizes()
    checked = sweep.simulate(candidates + [drawn])
    if not all(sweep.complete(row) for row in checked):
        raise SystemExit("a check of the rounded sizes or of the drawn sizes did not run")
    simulated = [figures_of(row) for row in checked]
    tried = [(sizes, result, misses_of(result)) for sizes, result in zip(candidates, simulated[:-1])]
    passing = [entry for entry in tried if not entry[2]]
    rounded, result, misses = min(passing, key=lambda entry: entry[1][OBJECTIVE]) if passing else tried[0]
    drawn_result = simulated[-1]
    best = best_swept(samples, rows)

    # a variable left on a range end without a physical reason is simulated past it. r3b keeps at least 1 um.
    limits = {"l_fold": netlist.drawn_lengths((sweep.ROOT / "build/xschem/bias.spice").read_text())["fold_pair"] - 1}
    past = [(name, dict(rounded, **{name: value})) for name, end in ends if (name, end) not in END_REASONS
            for value in beyond(name, end, rounded[name], limits.get(name))]
    scans = {name: [] for name, _ in ends}
    if past:
        moved = sweep.simulate([sizes for _, sizes in past])
        if not all(sweep.complete(row) for row in moved):
            raise SystemExit("a point past a range end did not run")
        for (name, sizes), row in zip(past, moved):
            scans[name].append((sizes, figures_of(row)))

    def predicted(sizes, name):
        return fit.predict(*models[name], np.array([sizes[key] for key in sweep.RANGES], dtype=float))

    variables = list(sweep.RANGES)
    kept_sizes = {**sweep.FIXED, **rounded}
    differ = [name for name in drawn if float(drawn[name]) != float(kept_sizes[name])]
    columns = [("Program, predicted", lambda name: predicted(rounded, name)),
               ("Program, simulated", lambda name: result[name]),
               ("Drawn, predicted", lambda name: predicted(drawn, name)),
               ("Drawn, simulated", lambda name: drawn_result[name])]
    if best is not None:
        columns.append(("Best swept sample, simulated", lambda name: best[1][name]))
    loose = [name for name in MODELLED if errors[name][0] > 0.10]

    text = ["# OTA sizing summary", "",
            "Generated by `make sizing` (sizing/run.py). Do not edit.", "",
            "The OTA is sized by the statistical geometric programming of Design Automation of CMOS Op-Amps Using "
            "Statistical Geometric Programming (Chowdhury, Bhardwaj and Kitchen), Section II: a simulation sweep, "
            "monomial regression in log space, a geometric program on the fitted models, and a check of the result "
            "in the simulator. Variables that move no figure are left out of the models, as in its Section III.A.",
            "",
            "## Sweep", "",
            f"{len(samples)} log-uniform samples (seed {sweep.SEED}) of the ota schematic with its cascode boosters "
            "and their compensation capacitors, biased by the bias block's own schematic at each corner. The ota "
            "carries the wiring capacitance of the drawn ota_core, extracted at tt and lumped by net pair, at "
            "every size. At tt (1.8 V, 27 C) each sample runs in the PH2 loop (Cicm of twelve units, Cf 0.49 pF, "
            "1.1 pF and the CMFB on each output) and in the PH1 loop (unity gain through S1), with the CMFB held in "
            "one phase. At ss_hot (1.62 V, 125 C, resistors and capacitors low) a dc loop holds the outputs at full "
            f"scale ({sweep.FULL_SCALE / 2:g} V a side), where the differential gain and the saturation margins are "
            "taken, and a second copy runs in the PH2 loop. Each booster loop is broken at the cascode gate that it "
            "drives, by Middlebrook's injection in the PH2 loop at both corners, and its margin is the lower of the "
            "two corners. One booster of each kind is broken, because the halves are alike without mismatch. "
            f"{kept} samples ran at both corners and every one is fitted ({len(train)} for the fit, {len(held)} "
            "held out). Every simulated figure below comes from these decks on the schematic with the lumped "
            "wiring loads, not from the sign-off benches.", "",
            table(["Variable", "Meaning", "Range", "Step"],
                  [(name, MEANINGS[name], sweep.RANGES[name], sweep.STEPS[name]) for name in variables]), "",
            "Each source carries n_tail / 2 + n_sink units of the PMOS current-source unit (W 48 L 2, four 12 um "
            "fingers). The unit is shared with the bias block's diode and every copy of VBP, so it is not a "
            "variable. VNS sets the sinks' headroom as VPS sets the sources', so the length of R2 is a variable "
            "beside that of R3. R3B takes what R3 leaves of their 36 um, so the ICMFB's load replica keeps its "
            "bias. The NMOS cascode is held at its drawn " + ", ".join(f"{value} fingers" for value in sweep.FIXED.values())
            + ", because a sweep of 480 samples with it from 2 to 16 fingers gave it no exponent above 0.09 in any fit.",
            "",
            f"Samples are drawn with at most {sweep.MAX_SPLIT} half-tail units per sink unit (n_tail / 2 n_sink). "
            "The fold nodes carry only the sink current, so a larger split brings the loops' second pole down. In a "
            "sweep of 240 samples of this flow with a split up to 14, no sample with a split above 3 kept a PH1 "
            "margin of 60 degrees, and the limit of 4 leaves the fits some room beyond that. The geometric program "
            "keeps the same limit. The lower end of f_pc and the upper end of l_fold bound the region where the "
            "gains are close to monomials. In a sweep of 480 samples of this flow with f_pc down to 2 and l_fold up "
            "to 34 um, the held-out RMS errors of the gain fits were 23% at tt and 60% at full scale, because the "
            "gain at full scale falls steeply once the PMOS cascode is squeezed into deep triode.", "",
            "The input-referred noise per sample at tt adds, in power, the PH2 output noise and the noise of the PH1 "
            "loop at the summing nodes, which is frozen there and reaches the output times (Csum + Cf) / Cf, with the "
            "input pair's gate capacitance taken from the operating point, and refers the sum to the input by "
            "Cf / 2 Vex. It leaves out the kT/C noise of the feedback plates and the ICMFB, which the noise bench "
            "counts.", "",
            "The saturation margin is the smallest VDS - VDS,sat of the two sources, or of the two sinks, with the "
            "outputs at full scale at ss_hot. One output is then high and the other low, so each pair covers both "
            f"signs of full scale. It is fitted with {SHIFT:g} V added, because a monomial stays positive.", "",
            "## Monomial models", "",
            "Each figure is fitted as c times the product of the variables to the exponents below, "
            "by least squares in log space. R^2 and the errors are in log space on the held-out points, "
            "given as relative errors.", "",
            table(["Figure", "c"] + variables + ["R^2", "RMS error", "Largest error"],
                  [(MODEL_LABELS[name], f"{models[name][0]:.4g}") + tuple(f"{e:+.3f}" for e in models[name][1])
                   + (f"{scores[name]:.3f}", f"{errors[name][0] * 100:.1f}%", f"{errors[name][1] * 100:.1f}%")
                   for name in MODELLED]), ""]
    if loose:
        text += ["The held-out RMS error is over 10% for: " + ", ".join(LABELS[name] for name in loose) +
                 ". Every bound is aimed inside by the error of its own fit, so these bounds are aimed furthest.", ""]
    else:
        text += ["Every fit has a held-out RMS error of 10% or less.", ""]
    text += ["## Geometric program", "",
             "The input-referred noise per sample is minimised under the bounds below, with the split limit and "
             "inside the sampled ranges, as a linear program in the logarithms of the variables (scipy, HiGHS). "
             "Each bound is aimed inside by the held-out RMS error of its fit.", "",
             table(["Bound", "Value", "Aimed at"],
                   [(LABELS[name], f"{sense} {shown(name, bound)}", f"{sense} {shown(name, target)}")
                    for (name, sense, bound), (_, _, target) in zip(BOUNDS, aimed)]), "",
             f"The least noise is {least_noise:.4g} fF. The noise is nearly flat in several variables, so a second "
             f"linear program keeps the noise within {allowance * 100:.1f}% of that, the RMS error of its fit, and "
             "moves the point to where the smallest slack of the bounds, counted in RMS errors of each fit, is "
             f"largest. That slack is {slack:.2f} errors at the solution, where {predicted_noise:.4g} fF is "
             "predicted.", "",
             table(["Variable", "Least noise", "Solution", "Rounded", "Drawn"],
                   [(name, f"{low:.2f}", f"{value:.2f}", rounded[name], drawn[name])
                    for name, low, value in zip(variables, least, solution)])]
    for name, end in ends:
        reason = END_REASONS.get((name, end))
        if reason:
            text += ["", f"{name} ends on the {end} end of its range, which stops there because {reason}."]
            continue
        scanned = scans[name]
        short = f" (at most {limits[name]:g} um, so that R3B keeps 1 um)" if name == "l_fold" else ""
        text += ["", f"{name} ends on the {end} end of its range. The kept sizes were simulated again with {name} "
                 f"past that end{short}:", "",
                 table([name, "Noise (fF)", "Gain fs (V/V)", "PH1 margin (deg)", "PMOS booster (deg)",
                        "Source margin (mV)", "Sink margin (mV)", "Bounds"],
                       [(sizes[name], f"{values['noise_ff']:.4g}", f"{values['gain_fs']:.4g}",
                         f"{values['pm1_deg']:.3g}", f"{values['pm_pboost']:.3g}",
                         f"{values['margin_src_v'] * 1000:.1f}", f"{values['margin_sink_v'] * 1000:.1f}",
                         "met" if not misses_of(values) else "missed")
                        for sizes, values in [(rounded, result)] + scanned]), "",
                 scan_verdict(name, result, scanned, allowance)]
    text += ["", "## Check of the rounded sizes", "",
             "The neighbours of the solution on the variables' steps that the models put inside the bounds, at "
             f"most {CHECKED} of them and the quietest by prediction, were simulated at both corners with the drawn "
             "sizes, and the quietest that meets every bound is kept:", "",
             table(variables + ["Noise (fF)", "Gain fs (V/V)", "Source margin (mV)", "Sink margin (mV)",
                                "PH1 margin (deg)", "PMOS booster (deg)", "Bounds"],
                   [tuple(sizes[name] for name in variables) +
                    (f"{values['noise_ff']:.4g}", f"{values['gain_fs']:.4g}", f"{values['margin_src_v'] * 1000:.1f}",
                     f"{values['margin_sink_v'] * 1000:.1f}", f"{values['pm1_deg']:.3g}", f"{values['pm_pboost']:.3g}",
                     "met" if not missed else "missed")
                    for sizes, values, missed in tried]), "",
             "The kept sizes, the drawn sizes" + (" and the best swept sample that meets the same bounds:"
                                                   if best is not None else ":"), "",
             table(["Point"] + variables,
                   [("Program, rounded",) + tuple(rounded[name] for name in variables),
                    ("Drawn",) + tuple(drawn[name] for name in variables)]
                   + ([("Best swept sample",) + tuple(best[0][name] for name in variables)] if best else [])), "",
             table(["Figure"] + [title for title, _ in columns],
                   [(LABELS[name],) + tuple(shown(name, float(value(name))) for _, value in columns)
                    for name in MODELLED]), ""]
    if best is None:
        text += ["No swept sample meets every bound.", ""]
    text += [("Every bound is met in simulation at the kept sizes." if not misses
              else "Bounds missed in simulation at the kept sizes: " + "; ".join(misses) + "."), ""]
    drawn_misses = misses_of(drawn_result)
    text += [("Every bound is met in simulation at the drawn sizes." if not drawn_misses
              else "Bounds missed in simulation at the drawn sizes: " + "; ".join(drawn_misses) + "."), ""]
    if differ:
        quieter = drawn_result[OBJECTIVE] / result[OBJECTIVE] - 1
        comparison = (f"In simulation the drawn sizes are {-quieter * 100:.1f}% quieter than the kept sizes, "
                      if quieter < 0 else f"In simulation the kept sizes are {quieter * 100:.1f}% quieter than the "
                      "drawn sizes, ")
        comparison += (f"which is within the noise fit's RMS error of {allowance * 100:.1f}%, so the models cannot "
                       "tell the two apart." if abs(quieter) <= allowance else
                       f"which is more than the noise fit's RMS error of {allowance * 100:.1f}%.")
        text += ["## Drawn sizes", "",
                 "analog/ota.tcl and analog/bias.tcl hold the drawn sizes, which differ from the kept sizes in: "
                 + ", ".join(differ) + ". The drawn sizes are the ones that the layout, the extracted core and the "
                 "sign-off rows are built on, and the kept sizes have been run only in this sweep's schematic "
                 "benches. Moving to them needs the layout redrawn and every row run again. " + comparison, ""]
    else:
        text += ["analog/ota.tcl and analog/bias.tcl hold exactly the kept sizes.", ""]
    SUMMARY.write_text("\n".join(text))
    print(SUMMARY.read_text())
    if misses:
        sys.exit(1)

if __name__ == "__main__":
    main()
