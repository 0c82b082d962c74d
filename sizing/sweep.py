import math
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import netlist

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/ngspice/sky130.lib.spice"
VDD = 1.8
SEED = 20261225
SAMPLES = 240
WORKERS = 3
TIMEOUT = 1800

# sampled ranges (log-uniform), whole units or fingers
RANGES = {"f_in": (4, 24), "n_tail": (4, 16), "n_sink": (2, 4), "f_pc": (4, 12), "f_nc": (2, 12)}
FIGURES = ["gain_db", "ugb_hz", "pm2_deg", "pm1_deg", "noise_v", "power_w", "margin_v"]

DEVICES = ["xmt", "xm1", "xm2", "xmp1", "xmp2", "xmpc1", "xmpc2", "xmnc1", "xmnc2", "xmn1", "xmn2", "xmn3", "xmn4"]


def draw(count=SAMPLES, seed=SEED):
    rng = np.random.default_rng(seed)
    samples = []
    for _ in range(count):
        sizes = {}
        for name, (low, high) in RANGES.items():
            value = math.exp(rng.uniform(math.log(low), math.log(high + 1)))
            sizes[name] = min(high, max(low, int(value)))
        sizes["n_tail"] -= sizes["n_tail"] % 2
        samples.append(sizes)
    return samples


def mim(name, top, bottom, side):
    return f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF=1\n"


def switch(name, a, b, gate, gate_bar):
    # the sizes of S1 and S2 in the switch block
    return (f"{name}n {a} {gate} {b} 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f"{name}p {a} {gate_bar} {b} VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16\n")


def configuration(tag, phase):
    """One ota with its cmfb in the charge-transfer (phase 2) or autozero (phase 1) loop."""
    on, off = ("HI", "LO"), ("LO", "HI")
    p1, p2 = (on, off) if phase == 1 else (off, on)
    s = f"* phase {phase} loop\n"
    s += f"vdda{tag} VDDA{tag} 0 {VDD}\n"
    s += f"xota{tag} VDDA{tag} 0 GP{tag} GN{tag} OUTP{tag} OUTN{tag} TAIL{tag} CMC{tag} VBN VBP VCN VCP ota\n"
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


def saturation():
    """Smallest vds - vdsat over both otas, from the operating point."""
    s = "let margin = 10\n"
    for tag in ("2", "1"):
        for device in DEVICES:
            kind = "p" if device.startswith("xmp") else "n"
            m = f"@m.xota{tag}.{device}.msky130_fd_pr__{kind}fet_01v8_lvt"
            s += f"let margin = min(margin, abs({m}[vds])-abs({m}[vdsat]))\n"
    return s


def keep(name, vector):
    """Copy a figure into a variable, which outlives its plot."""
    return f"set {name} = \"$&{vector}\"\n"


def control(samples, first):
    s = ".control\nset num_threads=1\noption reltol=1e-4\n"
    names = ["gain_db", "ugb_hz", "pm2_deg", "pm1_deg", "noise_v", "power_w", "margin_v"]
    for index, sizes in enumerate(samples, first):
        counts = netlist.derived(sizes)
        s += "".join(f"unset {name}\n" for name in names)
        s += "".join(f"alterparam {k}={v}\n" for k, v in counts.items()) + "reset\n"
        s += "op\n"
        s += f"let power = -{VDD}*i(vdda2)\n"
        s += saturation()
        s += keep("power_w", "power") + keep("margin_v", "margin")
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
        s += f"echo \"sample {index} " + " ".join(f"{n}=${n}" for n in names) + "\"\n"
        s += "destroy all\n"
    s += ".endc\n"
    return s


def deck(samples, first):
    s = "sizing sweep of the ota\n"
    s += f".lib {MODELS} tt\n"
    s += f".include {BUILD / 'ota_param.spice'}\n"
    s += f".include {ROOT / 'build/xschem/cmfb.spice'}\n"
    s += f".include {ROOT / 'sizing/bias_ideal.spice'}\n"
    s += ".param " + " ".join(f"{k}={v}" for k, v in netlist.derived(samples[0]).items()) + "\n"
    s += f"vdd VDD 0 {VDD}\nvhi HI 0 {VDD}\nvlo LO 0 0\nvcm VCM 0 {VDD / 2}\nvex EXC 0 0.8\nvicm ICMH 0 {VDD / 2}\n"
    s += "* nominal unit bias from ideal sources, allowed in this design tool only\n"
    s += "xbias VDD 0 VBN VBP VCN VCP bias_ideal\n"
    s += configuration("2", 2) + configuration("1", 1)
    s += control(samples, first) + ".end\n"
    return s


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
    first, samples = batch
    path = BUILD / f"sweep_{first:04d}.sp"
    path.write_text(deck(samples, first))
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=TIMEOUT, cwd=BUILD)
    (BUILD / f"sweep_{first:04d}.log").write_text(result.stdout + result.stderr)
    return parse(result.stdout, range(first, first + len(samples)))


def simulate(samples, workers=WORKERS):
    """Run the samples in parallel ngspice processes, one thread each."""
    BUILD.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from its working folder; hsa parsing matches the signed-off runs
    (BUILD / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    netlist.write_copy(ROOT / "build/xschem/ota.spice", BUILD / "ota_param.spice")
    size = math.ceil(len(samples) / workers)
    batches = [(start, samples[start:start + size]) for start in range(0, len(samples), size)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        parts = list(pool.map(run_batch, batches))
    return [row for part in parts for row in part]


def write_csv(path, samples, rows):
    columns = list(RANGES) + FIGURES
    lines = [",".join(columns)]
    for sizes, row in zip(samples, rows):
        if row is None or any(row.get(name) is None for name in FIGURES):
            continue
        lines.append(",".join([str(sizes[name]) for name in RANGES] + [f"{row[name]:.6g}" for name in FIGURES]))
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines) - 1
