#!/usr/bin/env python3
"""Parameters of the real-number model from block runs at one corner, the model's transfer over full scale in
Icarus, and transistor conversions of the whole front end in the same run to compare it with."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

VEX = 0.8
PERIOD = 5e-6
COMPARED = 200e-15
FULL_SCALE = 250e-15
# transistor conversions that the model's error is compared with, by bench and sensor capacitance difference
CONVERSIONS = {"conversion": COMPARED, "fullscale_neg": -FULL_SCALE}
STEP = 25e-15
BIAS_LINES = ["VBN", "VBP", "VCN", "VCP", "VNS", "VPS"]
# offset of each output in the block run, past full scale at cap_low, and its step
HALF_SPAN = 0.55
HALF_STEP = 0.025
# the large-signal gain is read from the dc transfer only where the input has moved well past its tolerance
SECANT_FROM = 0.08
RELTOL = 1e-6


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def kit_cells(deck_text, folder, name):
    """The kit's standard cells that a deck instantiates, copied from the kit's own SPICE library."""
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", deck_text))
    if not wanted:
        return ""
    library = (Path(environment("PDK_ROOT")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    blocks = {found.group(1): found.group(0) for found in re.finditer(r"^\.subckt (\S+) .*?^\.ends.*?$", library,
                                                                     re.MULTILINE | re.DOTALL | re.IGNORECASE)}
    missing = sorted(wanted - set(blocks))
    if missing:
        raise BenchError("the kit has no cell " + ", ".join(missing))
    path = folder / f"{name}_cells.spice"
    path.write_text("\n".join(blocks[cell] for cell in sorted(wanted)) + "\n")
    return f".include {path}\n"


def spice(deck_text, name, folder):
    deck = folder / f"{name}.sp"
    title, _, rest = deck_text.partition("\n")
    deck_text = title + "\n" + kit_cells(rest, folder, name) + rest
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|singular|timestep too small|no convergence|unknown (node|vector)", line, re.IGNORECASE)]
    if result.returncode or errors:
        raise BenchError(f"{name} failed, see {log}: " + (errors[0] if errors else f"exit {result.returncode}"))


def opening(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def from_bench(bench, folder, overrides):
    """A project bench for this corner: its own copy of the drawn core is left out, because the sign-off netlist
    holds the extracted one, and its includes are made absolute."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()[1:]
    body = []
    for line in lines:
        found = re.match(r"\.include\s+(\S+)", line)
        if found:
            path = (ROOT / "benches" / found.group(1)).resolve()
            if path.name == "ota_core.spice":
                continue
            text = path.read_text()
            if "sim_args" in text:
                cosim = folder / f"{bench}_sequencer.vvp"
                shutil.copyfile(ROOT / "build/rtl/sequencer.vvp", cosim)
                text = re.sub(r'sim_args=\["[^"]*"\]', f'sim_args=["{cosim}"]', text)
            line = text
        if line.strip().lower() == ".end":
            continue
        body.append(line)
    body.append(".param " + " ".join(f"{key}={value}" for key, value in overrides.items()))
    return "\n".join(body) + "\n.end\n"





def bias_lines(data, tail=2e-6):
    """The bias lines at the end of the start-up run, as the bias block settles from zero bias."""
    end = measure.column(data, "time")[-1]
    return {line: measure.mean(data, f"v({line.lower()})", end - tail, end) for line in BIAS_LINES}


def farads(text):
    found = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)", text.lower())
    if not found:
        raise BenchError(f"cannot read the capacitance {text}")
    return float(found.group(1)) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[found.group(2)]


def feedback_wiring():
    """Wiring capacitance of the top level across each feedback capacitor: from the summing node to its own
    feedback plate or to the output that feeds it back, which adds to Cf."""
    core = (ROOT / "netlist/stelric.spice").read_text()
    body = re.search(r"\.subckt stelric_core .*?\n(.*?)\.ends", core, re.DOTALL).group(1)
    sides = {"P": 0.0, "N": 0.0}
    for line in body.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c"):
            nodes = {words[1].upper(), words[2].upper()}
            for side, far in (("P", "N"), ("N", "P")):
                if nodes in ({f"IN{side}", f"F{side}"}, {f"IN{side}", f"OUT{far}"}):
                    sides[side] += farads(words[3])
    return (sides["P"] + sides["N"]) / 2


def block_deck(header, netlist, vdd, lines):
    """The ota core in the charge-transfer phase among the front end's own switches and capacitors, with the
    phases static. Inductors of 1 TH hold each summing node at the far output plus an offset, so the dc loop
    sets the differential output to the offset's level, and are open at every analysed frequency. An ideal
    servo holds CMC in dc, because the switched-capacitor loop has no dc path. The bias lines are sources at
    the bias block's own operating point, because its supply detector, a comparator with hysteresis, stops
    the dc sweep from converging."""
    core = (ROOT / "netlist/stelric.spice").read_text()
    body = re.search(r"\.subckt stelric_core .*?\n(.*?)\.ends", core, re.DOTALL).group(1)
    body = re.sub(r"^(xcore \S+ \S+) INP INN ", r"\1 GP GN ", body, flags=re.MULTILINE)
    body = re.sub(r"^xbias .*\n", "".join(f"v{name.lower()} {name} 0 {value:.9g}\n" for name, value in lines.items()) + "rbrdy BRDY 0 1meg\n",
                  body, flags=re.MULTILINE)
    if " GP GN " not in body or "vvbn VBN" not in body:
        raise BenchError("the core's inputs or the bias block were not found in the top level")
    s = opening("stelric model: ota gain by output level", header, netlist)
    s += f"""vvdd VDD 0 {vdd}
vvss VSS 0 0
vvcm VCM 0 {vdd / 2}
vvex VEX 0 {VEX}
vpd PD 0 0
vph1 PH1 0 0
vph1e PH1E 0 0
vph2 PH2 0 {vdd}
vhold HOLD 0 0
{body}
csp EXC INP 2p
csn EXC INN 2p
cpp INP 0 1p
cpn INN 0 1p
cpe EXC 0 1p
clp OUTP 0 1p
cln OUTN 0 1p
vh H 0 dc 0
efp FBP OUTN H 0 1
efn FBN OUTP H 0 -1
lfp FBP INP 1e12
lfn FBN INN 1e12
ecm CMS 0 vol='v(VBN) + 100*((v(OUTP)+v(OUTN))/2 - v(VCM))'
lcm CMS xcore.cmc 1e12
linv xcore.xicmfb_inv ICM 1e15
vjp GP INP dc 0 ac 0
vjn GN INN dc 0 ac 0
ijp 0 GP dc 0 ac 0
ijn 0 GN dc 0 ac 0
.control
option reltol={RELTOL}
set wr_singlescale
set wr_vecnames

* small-signal gain, loop gain and crossover at zero output
op
alter @vjp[acmag]=0.5
alter @vjn[acmag]=0.5
alter @vjn[acphase]=180
ac dec 10 10 1g
set volts = $curplot
alter @vjp[acmag]=0
alter @vjn[acmag]=0
alter @ijp[acmag]=0.5
alter @ijn[acmag]=0.5
alter @ijn[acphase]=180
ac dec 10 10 1g
let gain = ({{$volts}}.v(OUTP)-{{$volts}}.v(OUTN))/({{$volts}}.v(GP)-{{$volts}}.v(GN))
let tv = -({{$volts}}.v(INP)-{{$volts}}.v(INN))/({{$volts}}.v(GP)-{{$volts}}.v(GN))
let ia = -(i(vjp)-i(vjn))
wrdata loop.txt gain tv ia

* dc transfer from zero output outwards, each point starting from the last
dc vh 0 {HALF_SPAN} {HALF_STEP}
let level = v(OUTP)-v(OUTN)
let input = v(GP)-v(GN)
wrdata rising.txt level input
dc vh 0 {-HALF_SPAN} {-HALF_STEP}
let level = v(OUTP)-v(OUTN)
let input = v(GP)-v(GN)
wrdata falling.txt level input
"""
    return s + ".endc\n.end\n"


def sweep(path):
    """Output level and input of a dc sweep written by wrdata, in the order of the sweep."""
    lines = measure.words(path)
    names = [name.lower() for name in lines[0]] if lines else []
    if names[1:] != ["level", "input"] or len(lines) < 3:
        raise BenchError(f"{path} holds no sweep of the level and the input")
    values = measure.numbers(path, lines[1:])
    if values.shape[1] != 3 or not np.all(np.isfinite(values)):
        raise BenchError(f"{path} has rows of another width than its header, or a value that is not finite")
    return values[:, 1], values[:, 2]


def block_figures(folder):
    """The ota's gain by output level, as the large-signal gain level / (input - input at zero output) from the dc
    transfer, with the small-signal gain at zero output, the input offset, the feedback factor as the loop gain
    over the gain at 10 Hz, and the loop's crossover."""
    ac = measure.read_ac(folder / "loop.txt")
    if ac["frequency"][0] > 10.5:
        raise BenchError("the ac run starts above 10 Hz")
    loop = measure.middlebrook(ac["tv"], ac["ia"])
    gain_zero = abs(ac["gain"][0])
    crossover, margin = measure.margin(ac["frequency"], loop)
    beta = abs(loop[0]) / gain_zero

    rising, falling = sweep(folder / "rising.txt"), sweep(folder / "falling.txt")
    offset = rising[1][0]
    if abs(rising[0][0]) > 1e-3 or abs(falling[0][0]) > 1e-3:
        raise BenchError("the dc transfer does not start at zero output")
    levels = np.concatenate((falling[0][:0:-1], rising[0]))
    inputs = np.concatenate((falling[1][:0:-1], rising[1]))
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(inputs) <= 0):
        raise BenchError("the dc transfer does not rise through the sweep")
    gains = np.full(len(levels), gain_zero)
    outer = np.abs(levels) >= SECANT_FROM
    gains[outer] = levels[outer] / (inputs[outer] - offset)
    return {"levels": levels, "gains": gains, "gain_zero": gain_zero, "offset": offset, "beta": beta,
            "crossover": crossover, "margin": margin}


def parameters(block, cf, brdy_delay, brdy_trip, bias_settle):
    crossover = block["crossover"]
    tau = 1 / (2 * math.pi * crossover) if crossover else math.inf
    if not 0 < tau < math.inf:
        raise BenchError(f"the loop's time constant is {tau:g} s, not a positive time")

    # gain_at holds the end values outside the table, so the table must reach past the largest output
    full_output = 2 * FULL_SCALE * VEX / cf
    levels = block["levels"]
    if not (len(levels) >= 2 and levels[0] < -full_output and levels[-1] > full_output):
        raise BenchError(f"the gain table spans {levels[0]:g} to {levels[-1]:g} V, "
                         f"not beyond the full-scale output of +-{full_output:g} V")

    # input error of the autozero, Vos / A, carried to the output by the noise gain 1 / beta
    residual = block["offset"] / block["gain_zero"] / block["beta"]
    lines = [f"vex {VEX:.6g}", f"cf {cf:.6e}", f"beta {block['beta']:.6e}",
             f"tau {tau:.6e}", f"offset {residual:.6e}",
             f"brdy_delay {brdy_delay:.6e}", f"brdy_trip {brdy_trip:.6g}", f"bias_settle {bias_settle:.6e}"]
    lines += [f"gain {level:.6f} {gain:.6e}" for level, gain in zip(levels, block["gains"])]
    return "\n".join(lines) + "\n"


def inl_pct(capacitance, output):
    """Largest distance of a transfer from its least-squares line, in percent of the magnitude of its span."""
    span = abs(output[-1] - output[0])
    if not 0 < span < math.inf or not np.all(np.isfinite(output)):
        raise BenchError("the transfer has no span, or a value that is not finite")
    slope, intercept = np.polyfit(capacitance, output, 1)
    return float(np.max(np.abs(output - (slope * capacitance + intercept)))) / span * 100


def conversion_error_pct(output, capacitance, cf):
    """Deviation of an output from 2 dC Vex / Cf, in percent."""
    ideal = 2 * capacitance * VEX / cf
    if not ideal or not math.isfinite(ideal) or not math.isfinite(output):
        raise BenchError(f"no conversion error for {output:g} V at {capacitance:g} F with Cf of {cf:g} F")
    return (output / ideal - 1) * 100


def error_gaps(model, transistor):
    """The model's conversion error less the transistors' at each compared point, in percentage points, and
    the gap furthest from zero, with its sign."""
    if not model or set(model) != set(transistor):
        raise BenchError("the model and the transistors were not compared at the same points")
    gaps = {point: model[point] - transistor[point] for point in model}
    if not all(math.isfinite(gap) for gap in gaps.values()):
        raise BenchError("a conversion error is not finite")
    return gaps, max(gaps.values(), key=abs)


def model_transfer(folder, vdd):
    build = folder / "transfer.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(build), str(ROOT / "model/stelric_model.sv"),
                               str(ROOT / "rtl/sequencer.sv"), str(ROOT / "model/host_phases.sv"),
                               str(ROOT / "model/transfer_tb.sv")],
                              capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError("the model does not compile: " + compiled.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(build), f"+model_parameters={folder / 'model.params'}", f"+vdd={vdd}",
                             f"+step_ff={STEP * 1e15:g}", f"+full_scale_ff={FULL_SCALE * 1e15:g}"],
                            capture_output=True, text=True)
    (folder / "transfer.log").write_text(result.stdout + result.stderr)
    if result.returncode or "$finish" not in result.stdout + result.stderr:
        raise BenchError("the model's transfer bench did not finish: " + (result.stdout + result.stderr).strip()[-300:])
    points = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("sample ")]
    transfer = np.array([[float(value) for value in point] for point in points])
    expected = int(round(2 * FULL_SCALE / STEP)) + 1
    if transfer.shape != (expected, 2) or not np.all(np.isfinite(transfer)):
        raise BenchError(f"the model's transfer has {len(points)} readable samples, not {expected}")
    return transfer[:, 0] * 1e-15, transfer[:, 1]


def main():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(environment("SIGNOFF_VDD"))

    # block runs: bias start-up, ota core and bias supply trip
    spice(opening("stelric model: bias start-up", header, netlist) + from_bench("startup", folder, {"vdd": vdd}),
          "startup", folder)
    start_wave = measure.read(folder / "wave.txt")
    started = measure.startup(start_wave)
    if "bias_settle_us" not in started:
        raise BenchError("bias ready never rose in the start-up run, or the run holds no bias lines")
    (folder / "wave.txt").rename(folder / "startup.txt")
    spice(block_deck(header, netlist, vdd, bias_lines(start_wave)), "block", folder)
    block = block_figures(folder)
    spice(opening("stelric model: bias supply trip", header, netlist) + from_bench("ramp", folder, {"vdd": vdd}),
          "ramp", folder)
    trip = measure.ramp(measure.read(folder / "wave.txt"))["brdy_vdd_v"]
    (folder / "wave.txt").rename(folder / "ramp.txt")

    # transistor conversions at the compared points, each with the replica of Cf in its own run
    converted = {}
    for bench, point in CONVERSIONS.items():
        spice(opening(f"stelric model: transistor conversion at {point * 1e15:+g} ff", header, netlist)
              + from_bench(bench, folder, {"vdd": vdd, "dcap": f"{point * 1e15:g}f"}), bench, folder)
        converted[point] = measure.conversion(measure.read(folder / "wave.txt"), point, VEX, PERIOD)
        (folder / "wave.txt").rename(folder / f"{bench}.txt")
    replica = converted[COMPARED]["cf_ff"] * 1e-15
    transistor_gain = (1 + converted[COMPARED]["gain_error_pct"] / 100) * 2 * VEX / replica
    wiring = feedback_wiring()
    cf = replica + wiring

    (folder / "model.params").write_text(parameters(block, cf, started["brdy_us"] * 1e-6, trip, started["bias_settle_us"] * 1e-6))
    capacitance, output = model_transfer(folder, vdd)

    # each point against the replica of the transistor run it is compared with
    index = {point: int(np.argmin(np.abs(capacitance - point))) for point in CONVERSIONS.values()}
    if any(abs(capacitance[place] - point) > 1e-18 for point, place in index.items()):
        raise BenchError("the model's transfer has no sample at a compared point")
    model_errors = {point: conversion_error_pct(output[index[point]], capacitance[index[point]], run["cf_ff"] * 1e-15)
                    for point, run in converted.items()}
    transistor_errors = {point: run["gain_error_pct"] for point, run in converted.items()}
    gaps, worst_gap = error_gaps(model_errors, transistor_errors)

    compared = index[COMPARED]
    model_gain = output[compared] / capacitance[compared]
    ideal = 2 * capacitance * VEX / replica
    # dC, the model's output and its error against 2 dC Vex / Cf in percent, for the datasheet
    (folder / "transfer.txt").write_text("".join(f"{c:.6e} {v:.9e} {(v / i - 1) * 100 if i else 0:.6f}\n"
                                                 for c, v, i in zip(capacitance, output, ideal)))
    figures = {
        "gain_match_pct": (model_gain / transistor_gain - 1) * 100,
        "inl_pct": inl_pct(capacitance, output),
        "model_error_pct": model_errors[COMPARED],
        "model_error_neg_pct": model_errors[-FULL_SCALE],
        "model_full_error_pct": float(np.max(np.abs(output[[0, -1]] / ideal[[0, -1]] - 1))) * 100,
        "transistor_error_pct": transistor_errors[COMPARED],
        "transistor_error_neg_pct": transistor_errors[-FULL_SCALE],
        "error_match_pos_pts": gaps[COMPARED],
        "error_match_neg_pts": gaps[-FULL_SCALE],
        "error_match_pts": worst_gap,
        "gain_db": 20 * math.log10(block["gain_zero"]),
        "gain_full_db": 20 * math.log10(float(np.min(np.interp([-output[-1], output[-1]], block["levels"], block["gains"])))),
        "beta": block["beta"],
        "crossover_mhz": block["crossover"] / 1e6,
        "margin_deg": block["margin"],
        "cf_ff": replica * 1e15,
        "cf_neg_ff": converted[-FULL_SCALE]["cf_ff"],
        "cf_wiring_ff": wiring * 1e15,
        "brdy_us": started["brdy_us"],
        "brdy_trip_v": trip,
    }
    measure.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
