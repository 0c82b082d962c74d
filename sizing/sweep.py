import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import netlist

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SEED = 20261225
SAMPLES = 240
WORKERS = 3
TIMEOUT = 1800

# process, supply, temperature, resistor and capacitor corner of each sweep run
CORNERS = {"tt": ("tt", 1.8, 27, "nom", "nom"), "ss_hot": ("ss", 1.62, 125, "low", "low")}
# differential output at full scale at ss_hot, +-0.452 V a side with Cf at cap_low
FULL_SCALE = 0.904

# sampled ranges (log-uniform), whole units or fingers, and the fold resistor length in um
RANGES = {"f_in": (4, 24), "n_tail": (4, 16), "n_sink": (2, 4), "f_pc": (2, 12), "f_nc": (4, 16), "l_fold": (18, 34)}
TT_FIGURES = ["gain_db", "ugb_hz", "pm2_deg", "pm1_deg", "noise_v", "power_w", "noise_ff"]
# capacitance on each summing node besides the input pair's gate: sensor, cref, cicm, wiring and cf, and cf
SUMMING_FIXED = 2e-12 + 1.98e-12 + 0.39e-12 + 1.3e-12
FEEDBACK = 0.49e-12
HOT_FIGURES = ["gain_fs_db", "margin_fs_v"]
FIGURES = TT_FIGURES + HOT_FIGURES

DEVICES = ["xmt", "xm1", "xm2", "xmp1", "xmp2", "xmpc1", "xmpc2", "xmnc1", "xmnc2", "xmn1", "xmn2", "xmn3", "xmn4"]


def draw(count=SAMPLES, seed=SEED):
    rng = np.random.default_rng(seed)
    samples = []
    for _ in range(count):
        sizes = {}
        for name, (low, high) in RANGES.items():
            value = math.exp(rng.uniform(math.log(low), math.log(high + 1)))
            sizes[name] = min(high, max(low, int(value)))
        # an even tail splits between the two halves, and an even pair fills a common-centroid quad
        sizes["n_tail"] -= sizes["n_tail"] % 2
        sizes["f_in"] -= sizes["f_in"] % 2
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


def configuration(tag, phase, vdd):
    """One ota with its cmfb in the charge-transfer (phase 2) or autozero (phase 1) loop."""
    on, off = ("HI", "LO"), ("LO", "HI")
    p1, p2 = (on, off) if phase == 1 else (off, on)
    s = f"* phase {phase} loop\n"
    s += f"vdda{tag} VDDA{tag} 0 {vdd}\n"
    s += f"xota{tag} VDDA{tag} 0 GP{tag} GN{tag} OUTP{tag} OUTN{tag} TAIL{tag} CMC{tag} VBN VBP VNS VPS ota\n"
    s += f"xcmfb{tag} VDD 0 OUTP{tag} OUTN{tag} VCM VBN CMC{tag} {p1[0]} {p1[1]} {p2[0]} {p2[1]} LO HI cmfb\n"
    for side, out in (("P", f"OUTN{tag}"), ("N", f"OUTP{tag}")):
        x, f = f"X{side}{tag}", f"F{side}{tag}"
        s += f"cs{side}{tag} {x} EXC 2p\n"
        s += mim(f"xr{side}{tag}", x, "0", 31.46)
        s += mim(f"xi{side}{tag}", x, "ICMH", 13.98)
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


def injection(kind):
    lines = []
    for tag in ("2", "1"):
        v, i = (0.5, 0) if kind == "voltage" else (0, 0.5)
        lines += [f"alter @vjp{tag}[acmag]={v}", f"alter @vjn{tag}[acmag]={v}", f"alter @vjn{tag}[acphase]=180",
                  f"alter @ijp{tag}[acmag]={i}", f"alter @ijn{tag}[acmag]={i}", f"alter @ijn{tag}[acphase]=180"]
    return "\n".join(lines) + "\n"


def loop_figures(tag):
    """Middlebrook's double injection at the ota inputs, both halves in antiphase."""
    return f"""let tv{tag} = -({{$run1}}.v(xp{tag})-{{$run1}}.v(xn{tag}))/({{$run1}}.v(gp{tag})-{{$run1}}.v(gn{tag}))
let ia{tag} = -(i(vjp{tag})-i(vjn{tag}))
let ti{tag} = -ia{tag}/(ia{tag}+1)
let t{tag} = (tv{tag}*ti{tag}-1)/(tv{tag}+ti{tag}+2)
let tmag{tag} = mag(t{tag})
let tph{tag} = cph(t{tag})*180/pi
meas ac fc{tag} when tmag{tag}=1 fall=1
meas ac ph{tag} find tph{tag} at=fc{tag}
let pm{tag} = 180 + ph{tag}
"""


def saturation(prefix):
    """Smallest vds - vdsat over the stacked devices of one ota, from the operating point."""
    s = "let margin = 10\n"
    for device in DEVICES:
        kind = "p" if device.startswith("xmp") else "n"
        m = f"@m.{prefix}.{device}.msky130_fd_pr__{kind}fet_01v8_lvt"
        s += f"let margin = min(margin, abs({m}[vds])-abs({m}[vdsat]))\n"
    return s


def keep(name, vector):
    """Copy a figure into a variable, which outlives its plot."""
    return f"set {name} = \"$&{vector}\"\n"


def parameters(sizes):
    return "".join(f"alterparam {k}={v}\n" for k, v in netlist.derived(sizes).items()) + "reset\n"


def control_tt(samples, first, vdd):
    s = ".control\nset num_threads=1\noption reltol=1e-4\n"
    for index, sizes in enumerate(samples, first):
        s += "".join(f"unset {name}\n" for name in TT_FIGURES + ["cin_f"])
        s += parameters(sizes) + "op\n"
        s += f"let power = -{vdd}*i(vdda2)\n"
        s += "let cin = @m.xota2.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]\n"
        s += keep("cin_f", "cin")
        s += keep("power_w", "power")
        s += injection("voltage") + "ac dec 10 10 1e9\n"
        s += "set run1 = $curplot\n"
        s += "let gain = db((v(outp2)-v(outn2))/(v(gp2)-v(gn2)))\n"
        s += "meas ac gain_db find gain at=10\n" + keep("gain_db", "gain_db")
        s += injection("current") + "ac dec 10 10 1e9\n"
        s += loop_figures("2") + loop_figures("1")
        s += keep("ugb_hz", "fc2") + keep("pm2_deg", "pm2") + keep("pm1_deg", "pm1")
        s += injection("voltage")
        s += "noise v(outp2,outn2) vjp2 dec 10 1e4 1e9\n"
        s += keep("noise_v", "onoise_total")
        # the ph1 noise frozen on the summing nodes reaches the output times (csum + cf) / cf
        s += "noise v(xp1,xn1) vjp1 dec 10 1e4 1e9\n"
        s += f"let gain1 = ({SUMMING_FIXED} + {FEEDBACK} + $cin_f) / {FEEDBACK}\n"
        s += f"let perchip = sqrt($noise_v^2 + (onoise_total * gain1)^2) * {FEEDBACK} / 1.6 * 1e15\n"
        s += keep("noise_ff", "perchip")
        s += f"echo \"sample {index} " + " ".join(f"{n}=${n}" for n in TT_FIGURES) + "\"\n"
        s += "destroy all\n"
    s += ".endc\n"
    return s


def control_hot(samples, first):
    s = ".control\nset num_threads=1\noption reltol=1e-4\n"
    for index, sizes in enumerate(samples, first):
        s += "".join(f"unset {name}\n" for name in HOT_FIGURES)
        s += parameters(sizes) + "op\n"
        s += saturation("xotaf") + keep("margin_fs_v", "margin")
        s += "ac dec 5 1 100\n"
        s += "let gain = db((v(outpf)-v(outnf))/(v(gpf)-v(gnf)))\n"
        s += "meas ac gain_fs_db find gain at=10\n" + keep("gain_fs_db", "gain_fs_db")
        s += f"echo \"sample {index} " + " ".join(f"{n}=${n}" for n in HOT_FIGURES) + "\"\n"
        s += "destroy all\n"
    s += ".endc\n"
    return s


def common(corner, samples):
    text, vdd = header(corner)
    s = f"sizing sweep of the ota at {corner}\n" + text
    s += f".include {BUILD / 'ota_param.spice'}\n"
    s += f".include {BUILD / 'bias_param.spice'}\n"
    s += ".param " + " ".join(f"{k}={v}" for k, v in netlist.derived(samples[0]).items()) + "\n"
    s += f"vdd VDD 0 {vdd}\nvpd PD 0 0\nvcm VCM 0 {vdd / 2}\n"
    s += "xbias VDD 0 PD VBN VBP VCN VCP BRDY VNS VPS bias\n"
    return s, vdd


def deck_tt(samples, first):
    s, vdd = common("tt", samples)
    s += f".include {ROOT / 'build/xschem/cmfb.spice'}\n"
    s += f"vhi HI 0 {vdd}\nvlo LO 0 0\nvex EXC 0 0.8\nvicm ICMH 0 {vdd / 2}\n"
    s += configuration("2", 2, vdd) + configuration("1", 1, vdd)
    return s + control_tt(samples, first, vdd) + ".end\n"


def deck_hot(samples, first):
    """The ota held at full scale by a dc unity-gain loop with offsets, with the common-mode loop closed at every
    frequency, because a common-mode loop turns the weaker output branch into the differential gain."""
    s, vdd = common("ss_hot", samples)
    half = FULL_SCALE / 2
    s += "xotaf VDD 0 GPF GNF OUTPF OUTNF TAILF CMCF VBN VBP VNS VPS ota\n"
    s += "ecmf CMCF 0 vol='v(VBN) + 10*((v(OUTPF)+v(OUTNF))/2 - v(VCM))'\n"
    s += f"vfp FBP OUTNF dc {half}\nvfn FBN OUTPF dc {-half}\n"
    s += "lfp FBP GPF 1e12\nlfn FBN GNF 1e12\n"
    s += "cgp GPF ACP 1\ncgn GNF ACN 1\nvacp ACP 0 dc 0 ac 0.5\nvacn ACN 0 dc 0 ac -0.5\n"
    s += "clp OUTPF 0 1.76p\ncln OUTNF 0 1.76p\n"
    s += (f".nodeset v(OUTPF)={vdd / 2 + half} v(OUTNF)={vdd / 2 - half} v(xotaf.sinkn)=0.23 v(xotaf.sinkp)=0.23 "
          f"v(xotaf.foldn)={vdd - 0.2} v(xotaf.foldp)={vdd - 0.2} v(xotaf.ngaten)=0.7 v(xotaf.ngatep)=0.7 "
          f"v(xotaf.pgaten)={vdd - 0.7} v(xotaf.pgatep)={vdd - 0.7}\n")
    return s + control_hot(samples, first) + ".end\n"


def parse(text, expected):
    """Figures of every sample, or None where a figure is missing."""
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


def run_batch(batch):
    kind, first, samples = batch
    path = BUILD / f"sweep_{kind}_{first:04d}.sp"
    path.write_text((deck_tt if kind == "tt" else deck_hot)(samples, first))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=TIMEOUT, cwd=BUILD)
    (BUILD / f"sweep_{kind}_{first:04d}.log").write_text(result.stdout + result.stderr)
    return parse(result.stdout, range(first, first + len(samples)))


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


def write_csv(path, samples, rows):
    columns = list(RANGES) + FIGURES
    lines = [",".join(columns)]
    for sizes, row in zip(samples, rows):
        if row is None or any(row.get(name) is None for name in FIGURES):
            continue
        lines.append(",".join([str(sizes[name]) for name in RANGES] + [f"{row[name]:.6g}" for name in FIGURES]))
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines) - 1
