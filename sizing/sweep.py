import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import netlist

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

BUILD = ROOT / "build" / "sizing"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SEED = 20261225
SAMPLES = 480
WORKERS = 3

# process, supply, temperature, resistor and capacitor corner of each sweep run
CORNERS = {"tt": ("tt", 1.8, 27, "nom", "nom"), "ss_hot": ("ss", 1.62, 125, "low", "low")}
# differential output at full scale at ss_hot, +-0.452 V a side with Cf at cap_low
FULL_SCALE = 0.904

# sampled ranges (log-uniform): whole fingers or units, and resistor lengths in um on a 0.5 um grid
RANGES = {"f_in": (4, 64), "n_tail": (2, 24), "n_sink": (1, 3), "f_pc": (6, 24), "l_fold": (20, 30), "l_sink": (20, 34)}
STEPS = {"f_in": 2, "n_tail": 2, "n_sink": 1, "f_pc": 1, "l_fold": 0.5, "l_sink": 0.5}
# held at the drawn width, because in a wider sweep no fit gave the nmos cascode an exponent above 0.09
FIXED = {"f_nc": 8}

# cicm as the stability bench draws it, twelve 6.92 um units a side
CICM_UNITS = 12
CICM_SIDE = 6.92
# capacitance on each summing node besides the input pair's gate and cf: sensor, cref, cicm and wiring, and cf
SUMMING_FIXED = 2e-12 + 1.98e-12 + CICM_UNITS * CICM_SIDE ** 2 * 2e-15 + 1.3e-12
FEEDBACK = 0.49e-12

TT_ECHOED = ["gain_db", "noise_v", "power_w", "noise_ff"]
HOT_ECHOED = ["gain_fs_db", "margin_src_v", "margin_sink_v"]
# loops read back from each sample's wrdata file: main loops at tt, and one booster of each kind at both corners
TT_LOOPS = {"ph2": ("tv2", "ia2"), "ph1": ("tv1", "ia1"), "pboost_tt": ("tvp", "iap"), "nboost_tt": ("tvn", "ian")}
HOT_LOOPS = {"pboost_hot": ("tvp", "iap"), "nboost_hot": ("tvn", "ian")}
LOOP_FIGURES = {"tt": ["ugb_hz", "pm2_deg", "pm1_deg", "pm_pboost_tt_deg", "pm_nboost_tt_deg"],
                "hot": ["pm_pboost_hot_deg", "pm_nboost_hot_deg"]}
TT_FIGURES = TT_ECHOED + LOOP_FIGURES["tt"]
HOT_FIGURES = HOT_ECHOED + LOOP_FIGURES["hot"]
FIGURES = TT_FIGURES + HOT_FIGURES

SOURCES = ["xmp1", "xmp2"]
SINKS = ["xmn1", "xmn2"]


def snap(name, value):
    """The nearest allowed value of a variable inside its range."""
    low, high = RANGES[name]
    step = STEPS[name]
    snapped = round(value / step) * step
    snapped = min(high, max(low, snapped))
    return int(snapped) if float(step).is_integer() else float(snapped)


# half-tail units per sink unit. the fold nodes carry only the sink current, and above three no sample of a
# wider sweep kept 60 degrees in the autozero loop. four leaves the fits some room beyond that.
MAX_SPLIT = 4


def split_of(sizes):
    return sizes["n_tail"] / (2 * sizes["n_sink"])


def draw(count=SAMPLES, seed=SEED):
    """Seeded log-uniform samples inside the ranges and the split limit; a sample outside the limit is drawn again."""
    rng = np.random.default_rng(seed)
    samples = []
    while len(samples) < count:
        sizes = {}
        for name, (low, high) in RANGES.items():
            # the range is widened by half a step each end, so the end values are drawn as often as the others
            half = STEPS[name] / 2
            value = math.exp(rng.uniform(math.log(low - half), math.log(high + half)))
            sizes[name] = snap(name, value)
        if split_of(sizes) <= MAX_SPLIT:
            samples.append(sizes)
    return samples


def header(corner):
    process, vdd, temp, res, cap = CORNERS[corner]
    rescap = "res_typical__cap_typical" if res == "nom" else f"res_{res}__cap_{cap}"
    parts = [f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}", "models_global",
             "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    s = ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    s += "".join(f".include {KIT}/continuous/{part}.spice\n" for part in parts)
    s += f".include {KIT}/corners/{process}.spice\n.include {KIT}/corners/{process}/specialized_cells.spice\n"
    s += f".include {KIT}/rescap/{rescap}.spice\n.include {KIT}/rescap/{rescap}__lin.spice\n"
    s += f".temp {temp}\n"
    return s, vdd


def mim(name, top, bottom, side):
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1\n"


def switch(name, a, b, gate, gate_bar):
    # the sizes of S1 and S2 in the switch block
    return (f"{name}n {a} {gate} {b} 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f"{name}p {a} {gate_bar} {b} VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16\n")


def cascode_gates(tag, broken=()):
    """Each cascode gate of one ota joined to its booster output, by a series source that breaks the loop for
    Middlebrook's injection where the gate is listed as broken, and by a plain 0 V source elsewhere."""
    s = ""
    for gate in netlist.CASCODE_GATES.values():
        node = f"xota{tag}.{gate.lower()}"
        name = f"{gate.lower()}{tag}"
        if gate in broken:
            s += f"vg{name} {node}{netlist.CUT.lower()} {node} dc 0 ac 0\n"
            s += f"ig{name} 0 {node}{netlist.CUT.lower()} dc 0 ac 0\n"
        else:
            s += f"vg{name} {node}{netlist.CUT.lower()} {node} 0\n"
    return s


# one booster of each kind is broken in the charge-transfer loop; the two halves are alike without mismatch
BROKEN = ("PGATEN", "NGATEN")


def configuration(tag, phase, vdd):
    """One ota with its cmfb in the charge-transfer (phase 2) or autozero (phase 1) loop."""
    on, off = ("HI", "LO"), ("LO", "HI")
    p1, p2 = (on, off) if phase == 1 else (off, on)
    s = f"* phase {phase} loop\n"
    s += f"vdda{tag} VDDA{tag} 0 {vdd}\n"
    s += f"xota{tag} VDDA{tag} 0 GP{tag} GN{tag} OUTP{tag} OUTN{tag} TAIL{tag} CMC{tag} VBN VBP VNS VPS ota\n"
    s += cascode_gates(tag, BROKEN if phase == 2 else ())
    s += f"xcmfb{tag} VDD 0 OUTP{tag} OUTN{tag} VCM VBN CMC{tag} {p1[0]} {p1[1]} {p2[0]} {p2[1]} LO HI cmfb\n"
    for side, out in (("P", f"OUTN{tag}"), ("N", f"OUTP{tag}")):
        x, f = f"X{side}{tag}", f"F{side}{tag}"
        s += f"cs{side}{tag} {x} EXC 2p\n"
        s += mim(f"xr{side}{tag}", x, "0", 31.46)
        s += "".join(mim(f"xi{side}{tag}u{unit}", x, "ICMH", CICM_SIDE) for unit in range(CICM_UNITS))
        s += f"cp{side}{tag} {x} 0 1.3p\n"
        s += mim(f"xf{side}{tag}", x, f, 15.65)
        s += switch(f"xs1{side}{tag}", x, out, *p1)
        s += switch(f"xs2{side}{tag}", f, out, *p2)
        s += switch(f"xs3{side}{tag}", f, "VCM", *p1)
        s += f"cl{side}{tag} {out} 0 1.1p\n"
        if phase == 2:
            s += f"lf{side}{tag} {x} {out} 1e12\n"
    s += f"ecm{tag} CMS{tag} 0 vol='v(VBN) + (v(OUTP{tag})+v(OUTN{tag}))/2 - v(VCM)'\n"
    s += f"lcm{tag} CMS{tag} CMC{tag} 1e12\n"
    s += f"vjp{tag} GP{tag} XP{tag} dc 0 ac 0\n"
    s += f"vjn{tag} GN{tag} XN{tag} dc 0 ac 0\n"
    s += f"ijp{tag} 0 GP{tag} dc 0 ac 0\n"
    s += f"ijn{tag} 0 GN{tag} dc 0 ac 0\n"
    return s


def injection(kind, tags=("2", "1")):
    """AC magnitudes of the injection sources at the ota inputs, both halves in antiphase."""
    v, i = {"voltage": (0.5, 0), "current": (0, 0.5), "none": (0, 0)}[kind]
    lines = []
    for tag in tags:
        lines += [f"alter @vjp{tag}[acmag]={v}", f"alter @vjn{tag}[acmag]={v}", f"alter @vjn{tag}[acphase]=180",
                  f"alter @ijp{tag}[acmag]={i}", f"alter @ijn{tag}[acmag]={i}", f"alter @ijn{tag}[acphase]=180"]
    return "\n".join(lines) + "\n"


AC = "ac dec 20 10 1e9\n"


def booster_runs(tag):
    """Series voltage and shunt current at each broken cascode gate, one ac run each, and the readouts."""
    s = ""
    for gate, suffix in zip(BROKEN, ("p", "n")):
        name = f"{gate.lower()}{tag}"
        s += f"alter @vg{name}[acmag]=1\n" + AC + f"set bv{suffix} = $curplot\nalter @vg{name}[acmag]=0\n"
        s += f"alter @ig{name}[acmag]=1\n" + AC + f"set bi{suffix} = $curplot\nalter @ig{name}[acmag]=0\n"
    for gate, suffix in zip(BROKEN, ("p", "n")):
        node = f"xota{tag}.{gate.lower()}"
        s += f"let tv{suffix} = -{{$bv{suffix}}}.v({node})/{{$bv{suffix}}}.v({node}{netlist.CUT.lower()})\n"
        s += f"let ia{suffix} = -{{$bi{suffix}}}.i(vg{gate.lower()}{tag})\n"
    return s


def main_loop_readouts():
    s = ""
    for tag in ("2", "1"):
        s += (f"let tv{tag} = -({{$volts}}.v(xp{tag})-{{$volts}}.v(xn{tag}))/({{$volts}}.v(gp{tag})-{{$volts}}.v(gn{tag}))\n"
              f"let ia{tag} = -({{$amps}}.i(vjp{tag})-{{$amps}}.i(vjn{tag}))\n")
    return s


def saturation(prefix, devices, name):
    """Smallest vds - vdsat over a group of devices of one ota, from the operating point."""
    s = f"let {name} = 10\n"
    for device in devices:
        kind = "p" if device.startswith("xmp") else "n"
        m = f"@m.{prefix}.{device}.msky130_fd_pr__{kind}fet_01v8_lvt"
        s += f"let {name} = min({name}, abs({m}[vds])-abs({m}[vdsat]))\n"
    return s


def keep(name, vector):
    """Copy a figure into a variable, which outlives its plot."""
    return f"set {name} = \"$&{vector}\"\n"


def counts(sizes):
    return netlist.derived({**FIXED, **sizes})


def parameters(sizes):
    return "".join(f"alterparam {k}={v}\n" for k, v in counts(sizes).items()) + "reset\n"


def loops_file(kind, index):
    return f"loops_{kind}_{index:04d}.txt"


def write_loops(kind, index, loops):
    names = " ".join(name for pair in loops.values() for name in pair)
    return f"set wr_singlescale\nset wr_vecnames\nwrdata {loops_file(kind, index)} {names}\n"


def control_tt(samples, first, vdd):
    s = ".control\nset num_threads=1\noption reltol=1e-4\n"
    for index, sizes in enumerate(samples, first):
        s += "".join(f"unset {name}\n" for name in TT_ECHOED + ["cin_f"])
        s += parameters(sizes) + "op\n"
        s += f"let power = -{vdd}*i(vdda2)\n"
        s += "let cin = @m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]\n"
        s += keep("cin_f", "cin")
        s += keep("power_w", "power")
        s += injection("voltage") + AC
        s += "set volts = $curplot\n"
        s += "let gain = db((v(outp2)-v(outn2))/(v(gp2)-v(gn2)))\n"
        s += "meas ac gain_db find gain at=10\n" + keep("gain_db", "gain_db")
        s += injection("current") + AC
        s += "set amps = $curplot\n"
        s += injection("none") + booster_runs("2") + main_loop_readouts()
        s += write_loops("tt", index, TT_LOOPS)
        s += injection("voltage")
        s += "noise v(outp2,outn2) vjp2 dec 10 1e4 1e9\n"
        s += keep("noise_v", "onoise_total")
        # the ph1 noise frozen on the summing nodes reaches the output times (csum + cf) / cf
        s += "noise v(xp1,xn1) vjp1 dec 10 1e4 1e9\n"
        s += f"let gain1 = ({SUMMING_FIXED} + {FEEDBACK} + $cin_f) / {FEEDBACK}\n"
        s += f"let perchip = sqrt($noise_v^2 + (onoise_total * gain1)^2) * {FEEDBACK} / 1.6 * 1e15\n"
        s += keep("noise_ff", "perchip")
        s += f"echo \"sample {index} " + " ".join(f"{n}=${n}" for n in TT_ECHOED) + "\"\n"
        s += "destroy all\n"
    s += ".endc\n"
    return s


def control_hot(samples, first):
    s = ".control\nset num_threads=1\noption reltol=1e-4\n"
    for index, sizes in enumerate(samples, first):
        s += "".join(f"unset {name}\n" for name in HOT_ECHOED)
        s += parameters(sizes) + "op\n"
        s += saturation("xotaf", SOURCES, "msrc") + keep("margin_src_v", "msrc")
        s += saturation("xotaf", SINKS, "msink") + keep("margin_sink_v", "msink")
        s += "alter @vacp[acmag]=0.5\nalter @vacn[acmag]=0.5\n"
        s += "ac dec 5 1 100\n"
        s += "let gain = db((v(outpf)-v(outnf))/(v(gpf)-v(gnf)))\n"
        s += "meas ac gain_fs_db find gain at=10\n" + keep("gain_fs_db", "gain_fs_db")
        s += "alter @vacp[acmag]=0\nalter @vacn[acmag]=0\n"
        s += booster_runs("2") + write_loops("hot", index, HOT_LOOPS)
        s += f"echo \"sample {index} " + " ".join(f"{n}=${n}" for n in HOT_ECHOED) + "\"\n"
        s += "destroy all\n"
    s += ".endc\n"
    return s


def common(corner, samples):
    text, vdd = header(corner)
    s = f"sizing sweep of the ota at {corner}\n" + text
    s += f".include {BUILD / 'ota_param.spice'}\n"
    s += f".include {BUILD / 'bias_param.spice'}\n"
    s += f".include {ROOT / 'build/xschem/cmfb.spice'}\n"
    s += ".param " + " ".join(f"{k}={v}" for k, v in counts(samples[0]).items()) + "\n"
    s += f"vdd VDD 0 {vdd}\nvpd PD 0 0\nvcm VCM 0 {vdd / 2}\n"
    s += "xbias VDD 0 PD VBN VBP VCN VCP BRDY VNS VPS bias\n"
    s += f"vhi HI 0 {vdd}\nvlo LO 0 0\nvex EXC 0 0.8\nvicm ICMH 0 {vdd / 2}\n"
    return s, vdd


def deck_tt(samples, first):
    s, vdd = common("tt", samples)
    s += configuration("2", 2, vdd) + configuration("1", 1, vdd)
    return s + control_tt(samples, first, vdd) + ".end\n"


def deck_hot(samples, first):
    """The ota held at full scale by a dc unity-gain loop with offsets, with the common-mode loop closed at every
    frequency, because a common-mode loop turns the weaker output branch into the differential gain. Beside it,
    the charge-transfer loop at mid-swing, where the booster loops are broken as at tt."""
    s, vdd = common("ss_hot", samples)
    half = FULL_SCALE / 2
    s += "xotaf VDD 0 GPF GNF OUTPF OUTNF TAILF CMCF VBN VBP VNS VPS ota\n"
    s += cascode_gates("f")
    s += "ecmf CMCF 0 vol='v(VBN) + 10*((v(OUTPF)+v(OUTNF))/2 - v(VCM))'\n"
    s += f"vfp FBP OUTNF dc {half}\nvfn FBN OUTPF dc {-half}\n"
    s += "lfp FBP GPF 1e12\nlfn FBN GNF 1e12\n"
    s += "cgp GPF ACP 1\ncgn GNF ACN 1\nvacp ACP 0 dc 0 ac 0\nvacn ACN 0 dc 0 ac 0 180\n"
    s += "clp OUTPF 0 1.76p\ncln OUTNF 0 1.76p\n"
    s += (f".nodeset v(OUTPF)={vdd / 2 + half} v(OUTNF)={vdd / 2 - half} v(xotaf.sinkn)=0.23 v(xotaf.sinkp)=0.23 "
          f"v(xotaf.foldn)={vdd - 0.2} v(xotaf.foldp)={vdd - 0.2} v(xotaf.ngaten)=0.7 v(xotaf.ngatep)=0.7 "
          f"v(xotaf.pgaten)={vdd - 0.7} v(xotaf.pgatep)={vdd - 0.7}\n")
    s += configuration("2", 2, vdd)
    return s + control_hot(samples, first) + ".end\n"


def parse(text, expected):
    """Echoed figures of every sample, or None where a figure is missing."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("sample "):
            continue
        fields = line.split()
        row = {}
        for field in fields[2:]:
            key, _, value = field.partition("=")
            try:
                row[key] = float(value)
            except ValueError:
                row[key] = None
        rows[int(fields[1])] = row
    return [rows.get(index) for index in expected]


def loop_margins(path, loops):
    """Crossover and phase margin of each loop in one sample's wrdata file, by Middlebrook's combination."""
    data = measure.read_ac(path)
    figures = {}
    for name, (voltage, current) in loops.items():
        loop = measure.middlebrook(measure.column(data, voltage), measure.column(data, current))
        figures[name] = measure.margin(data["frequency"], loop)
    return figures


def loop_figures(kind, path):
    """The loop figures of one sample, or None where its file is missing or a loop has no margin."""
    try:
        margins = loop_margins(path, TT_LOOPS if kind == "tt" else HOT_LOOPS)
    except measure.MeasureError:
        return None
    if kind == "tt":
        return {"ugb_hz": margins["ph2"][0], "pm2_deg": margins["ph2"][1], "pm1_deg": margins["ph1"][1],
                "pm_pboost_tt_deg": margins["pboost_tt"][1], "pm_nboost_tt_deg": margins["nboost_tt"][1]}
    return {"pm_pboost_hot_deg": margins["pboost_hot"][1], "pm_nboost_hot_deg": margins["nboost_hot"][1]}


def run_batch(batch):
    kind, first, samples = batch
    path = BUILD / f"sweep_{kind}_{first:04d}.sp"
    path.write_text((deck_tt if kind == "tt" else deck_hot)(samples, first))
    indices = range(first, first + len(samples))
    for index in indices:
        (BUILD / loops_file(kind, index)).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=BUILD)
    (BUILD / f"sweep_{kind}_{first:04d}.log").write_text(result.stdout + result.stderr)
    rows = parse(result.stdout, indices)
    for position, index in enumerate(indices):
        loops = loop_figures(kind, BUILD / loops_file(kind, index))
        rows[position] = None if rows[position] is None or loops is None else {**rows[position], **loops}
    return rows


def simulate(samples, workers=WORKERS):
    """Run the samples at both corners in parallel ngspice processes, one thread each."""
    BUILD.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from its working folder; hsa parsing matches the signed-off runs
    (BUILD / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    netlist.write_copy(ROOT / "build/xschem/ota.spice", BUILD / "ota_param.spice")
    netlist.write_bias_copy(ROOT / "build/xschem/bias.spice", BUILD / "bias_param.spice")
    size = math.ceil(len(samples) / workers)
    batches = [(kind, start, samples[start:start + size]) for kind in ("tt", "hot") for start in range(0, len(samples), size)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        parts = list(pool.map(run_batch, batches))
    half = len(parts) // 2
    tt = [row for part in parts[:half] for row in part]
    hot = [row for part in parts[half:] for row in part]
    return [None if a is None or b is None else {**a, **b} for a, b in zip(tt, hot)]


def complete(row):
    return row is not None and all(row.get(name) is not None and math.isfinite(row[name]) for name in FIGURES)


def write_csv(path, samples, rows):
    columns = list(RANGES) + FIGURES
    lines = [",".join(columns)]
    for sizes, row in zip(samples, rows):
        if not complete(row):
            continue
        lines.append(",".join([str(sizes[name]) for name in RANGES] + [f"{row[name]:.6g}" for name in FIGURES]))
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines) - 1
