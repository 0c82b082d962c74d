#!/usr/bin/env python3
"""Saturation margins of the ota's stacked devices at the sampling edge of a full-scale conversion, each
polarity in its own run. The devices are found by their nets in the netlist that sign-off hands over, so
the same bench reads the extracted core and the schematic."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
from characterise import BenchError, environment, from_bench, opening, spice  # noqa: E402

FULL_SCALE = 250e-15
STOP = 20e-6
INSTANCE = "xfe.xdut.xana.xcore"


def ota_devices(netlist):
    """(instance path below the core, model, drain, gate, source) of each transistor of the ota, with its nets
    named as in the ota leaf: the extracted core is flat with the leaf's nets prefixed xota_, the schematic
    holds the leaf as xota."""
    text = Path(netlist).read_text()
    blocks = {found.group(1).lower(): found.group(2) for found in
              re.finditer(r"^\.subckt\s+(\S+).*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)}
    devices = []
    if "ota" in blocks:
        body, prefix, strip = blocks["ota"], "xota.", ""
    elif "ota_core" in blocks:
        body, prefix, strip = blocks["ota_core"], "", "xota_"
    else:
        raise BenchError("the netlist holds neither the ota leaf nor the ota core")
    for line in body.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        model = words[5].lower()
        if not re.fullmatch(r"sky130_fd_pr__[pn]fet_01v8\w*", model):
            continue
        nets = [word.lower() for word in words[1:4]]
        if strip and not any(net.startswith(strip) for net in nets):
            continue
        drain, gate, source = (net[len(strip):] if strip and net.startswith(strip) else net for net in nets)
        devices.append((prefix + words[0].lower(), model, drain, gate, source))
    return devices


def roles(devices):
    """The stacked devices by role: pmos sources on vbp at a fold node, pmos cascodes, nmos cascodes, and
    the sinks on cmc."""
    found = {"source": [], "pmos_cascode": [], "nmos_cascode": [], "sink": []}
    for path, model, drain, gate, source in devices:
        terminals = {drain, source}
        if "pfet" in model and gate == "vbp" and terminals & {"foldn", "foldp"}:
            found["source"].append((path, model))
        elif "pfet" in model and gate in ("pgaten", "pgatep"):
            found["pmos_cascode"].append((path, model))
        elif "nfet" in model and gate in ("ngaten", "ngatep"):
            found["nmos_cascode"].append((path, model))
        elif "nfet" in model and gate == "cmc" and terminals & {"sinkn", "sinkp"}:
            found["sink"].append((path, model))
    for role, members in found.items():
        if len(members) < 2:
            raise BenchError(f"found {len(members)} {role} devices in the ota, not a pair")
    return found


def vector(path, model, quantity):
    return f"@m.{INSTANCE}.{path}.m{model}[{quantity}]"


def control(found):
    names = [vector(path, model, quantity) for members in found.values() for path, model in members
             for quantity in ("vds", "vdsat")]
    listed = " ".join(["v(ph2)"] + names)
    return (".control\nset num_threads=1\n" + f"save {listed}\n" + f"tran 2n {STOP:g} 0 5n\n"
            + "set wr_singlescale\nset wr_vecnames\n" + f"wrdata operating.txt {listed}\n" + ".endc\n.end\n")


def main():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/operating"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(environment("SIGNOFF_VDD"))
    found = roles(ota_devices(netlist))
    worst = {}
    for sign, name in ((1, "pos"), (-1, "neg")):
        deck = opening("stelric operating points at full scale", header, netlist)
        deck += from_bench("operating", folder, {"vdd": vdd, "dcap": f"{sign * FULL_SCALE * 1e15:g}f"})
        deck = deck.replace("\n.end\n", "\n") + control(found)
        spice(deck, f"operating_{name}", folder)
        data = measure.read(folder / "operating.txt")
        (folder / "operating.txt").rename(folder / f"operating_{name}.txt")
        for role, margin in measure.saturation_margins(data, {role: [vector(path, model, "vds") for path, model in members]
                                                               for role, members in found.items()}).items():
            worst[role] = min(worst.get(role, margin), margin)
    measure.report({f"{role}_margin_mv": margin * 1e3 for role, margin in worst.items()})


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
