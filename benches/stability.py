#!/usr/bin/env python3
"""Loop stability of the OTA core at one corner: runs benches/stability.sp on the sign-off netlist, with the
gates of the cascode fingers split off each booster output so that the deck can break every booster loop at
the gate it drives, and prints the margins of benches/measure.py."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT.parent / "model"))
import measure  # noqa: E402
from characterise import BenchError, environment, spice  # noqa: E402

GATES = ("xota_pgaten", "xota_pgatep", "xota_ngaten", "xota_ngatep")
OUTPUTS = ("outp", "outn")


def split_gates(netlist, gates=GATES, core="ota_core"):
    """The netlist with the gate of every cascode finger (a transistor of the core whose gate is a booster output
    and whose drain or source is an output) moved from NET to NET_cut. The extracted core is flat, so its nets
    are the labelled names of the layout."""
    lines = netlist.splitlines()
    inside = False
    found = {gate: 0 for gate in gates}
    seen = set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == core
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or keyword[0] in "*+":
            continue
        seen.update(word.lower() for word in words[1:])
        if keyword[0] != "x" or len(words) < 6 or "=" in words[5]:
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        if gate in found and (drain in OUTPUTS or source in OUTPUTS):
            words[2] = f"{words[2]}_cut"
            lines[index] = " ".join(words)
            found[gate] += 1
    missing = [gate for gate in gates if gate not in seen]
    if missing:
        raise BenchError(f"the netlist of {core} has no net " + ", ".join(missing))
    bare = [gate for gate, count in found.items() if not count]
    if bare:
        raise BenchError("no cascode finger has its gate on " + ", ".join(bare))
    return "\n".join(lines) + "\n"


def deck(bench, header, netlist):
    """The bench deck with the sign-off header and netlist in place of its own copy of the core. The bench's own
    supply parameter is dropped, because it would override the corner's, which the header sets."""
    if not re.search(r"^\.param\s+vdd\s*=", Path(header).read_text(), re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"{header} sets no supply parameter vdd")
    title, _, rest = bench.partition("\n")
    body = [line for line in rest.splitlines()
            if not re.match(r"\.include\s+\S*ota_core\.spice\s*$", line.strip())
            and not re.match(r"\.param\s+vdd\s*=", line.strip(), re.IGNORECASE)]
    return f"{title}\n.include {header}\n.include {netlist}\n" + "\n".join(body) + "\n"


def main():
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    split = folder / "cells_split.spice"
    split.write_text(split_gates(Path(netlist).read_text()))
    (folder / "loops.txt").unlink(missing_ok=True)
    spice(deck((ROOT / "stability.sp").read_text(), header, split.name), "stability", folder)
    measure.report(measure.stability(measure.read_ac(folder / "loops.txt")))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
