import re
from pathlib import Path

# finger width (um), length (um) and size parameter of every sized ota device
DEVICES = {
    "XMT": (4, 1, "n_tail"),
    "XM1": (4, 1, "f_in"), "XM2": (4, 1, "f_in"),
    "XMP1": (12, 2, "f_src"), "XMP2": (12, 2, "f_src"),
    "XMPC1": (8, 1, "f_pc"), "XMPC2": (8, 1, "f_pc"),
    "XMNC1": (4, 0.5, "f_nc"), "XMNC2": (4, 0.5, "f_nc"),
    "XMN1": (4, 1, "n_sink"), "XMN2": (4, 1, "n_sink"),
}
# fingers of one pmos current-source unit (w 48 l 2), the unit of the bias block's diode
SOURCE_UNIT_FINGERS = 4

# each cascode gate is moved off its booster output, so that a deck can break the booster loop there
CASCODE_GATES = {"XMPC1": "PGATEN", "XMPC2": "PGATEP", "XMNC1": "NGATEN", "XMNC2": "NGATEP"}
CUT = "_CUT"

# vps is the unit current's drop across r3, and vns across r2. r3b follows r3 so that their sum, and with it the
# drain of the icmfb load replica below them, stays as drawn.
FOLD_RESISTOR = "XR3"
FOLD_PARTNER = "XR3B"
SINK_RESISTOR = "XR2"

# wiring capacitance (fF) of the ota_core layout drawn at the sizes of analog/ota.tcl, from the extracted netlist
# of the stability bench at tt, between an ota net and a rail or another net of its own half (s) or of the other
# half (o), averaged over the halves and summed over the rails. the same loads go on every sample.
LAYOUT_LOADS = [
    ("FOLD{s}", "VSS", 142), ("FOLD{s}", "PGATE{s}", 34), ("PGATE{s}", "VSS", 55), ("NGATE{s}", "VSS", 43),
    ("SINK{s}", "VSS", 23), ("FOLD{s}", "TAIL", 19), ("FOLD{s}", "OUT{s}", 17), ("NGATE{s}", "SINK{s}", 15),
    ("NMIR{s}", "VSS", 15), ("PMIR{s}", "VSS", 12), ("NGATE{s}", "NMIR{s}", 12), ("PGATE{s}", "PMIR{s}", 11),
    ("PMIR{s}", "SINK{s}", 10), ("PGATE{s}", "OUT{s}", 10), ("FOLD{s}", "IN{s}", 10), ("FOLD{s}", "NGATE{s}", 8),
    ("FOLD{s}", "PGATE{o}", 7), ("FOLD{s}", "FOLD{o}", 7),
]
HALVES = {"N": {"s": "N", "o": "P", "IN": "INP"}, "P": {"s": "P", "o": "N", "IN": "INN"}}


def layout_loads():
    lines = []
    for half, names in HALVES.items():
        for index, (first, second, femtofarads) in enumerate(LAYOUT_LOADS):
            nets = [names["IN"] if net == "IN{s}" else net.format(**names) for net in (first, second)]
            lines.append(f"CLAYOUT{half}{index} {nets[0]} {nets[1]} {femtofarads}f")
    return lines


def derived(sizes):
    """All device counts from the sampled variables."""
    counts = dict(sizes)
    counts["n_src"] = sizes["n_tail"] // 2 + sizes["n_sink"]
    counts["f_src"] = SOURCE_UNIT_FINGERS * counts["n_src"]
    return counts


def joined(text):
    return text.replace("\n+", " ").splitlines()


def parametrize(text):
    """Copy of the xschem ota netlist with W and nf of each sized device as parameters, and every cascode gate
    on a net of its own."""
    out, seen = [], set()
    for line in joined(text):
        name = line.split()[0] if line.strip() else ""
        if name in DEVICES:
            finger, length, param = DEVICES[name]
            width = f"({finger}*{param})"
            if not re.search(rf"\bL={re.escape(str(length))}(\s|$)", line):
                raise ValueError(f"{name}: expected L={length} in the ota netlist")

            def expression(match):
                body = match.group(2)
                body = re.sub(r"\bnf\b", param, body)
                body = re.sub(r"\bW\b", width, body)
                return f"{match.group(1)}={{{body}}}"

            line = re.sub(r"\b(ad|as|pd|ps|nrd|nrs)='([^']*)'", expression, line)
            line = re.sub(r"\bW=\S+", f"W={{{width}}}", line)
            line = re.sub(r"\bnf=\S+", f"nf={{{param}}}", line)
            if name in CASCODE_GATES:
                words = line.split()
                if words[2] != CASCODE_GATES[name]:
                    raise ValueError(f"{name}: gate on {words[2]}, not {CASCODE_GATES[name]}")
                words[2] += CUT
                line = " ".join(words)
            seen.add(name)
        out.append(line)
    missing = set(DEVICES) - seen
    if missing:
        raise ValueError(f"ota netlist lacks {sorted(missing)}")
    ends = [index for index, line in enumerate(out) if line.strip().lower() == ".ends"]
    if len(ends) != 1:
        raise ValueError("ota netlist holds no single .ends")
    out[ends[0]:ends[0]] = layout_loads()
    return "\n".join(out) + "\n"


def resistor_length(lines, name):
    found = [line for line in lines if line.split()[:1] == [name]]
    if len(found) != 1:
        raise ValueError(f"bias netlist holds {len(found)} resistors {name}, not one")
    match = re.search(r"\bL=([0-9.]+)(\s|$)", found[0])
    if match is None:
        raise ValueError(f"{name}: no length in the bias netlist")
    return float(match.group(1))


def drawn_lengths(text):
    """Lengths (um) of the fold and sink resistors, and of the fold pair's sum, in the bias netlist."""
    lines = joined(text)
    fold = resistor_length(lines, FOLD_RESISTOR)
    return {"l_fold": fold, "l_sink": resistor_length(lines, SINK_RESISTOR),
            "fold_pair": fold + resistor_length(lines, FOLD_PARTNER)}


def parametrize_bias(text):
    """Copy of the xschem bias netlist with the fold and sink resistor lengths as parameters."""
    lines = joined(text)
    pair = drawn_lengths(text)["fold_pair"]
    lengths = {FOLD_RESISTOR: "{l_fold}", FOLD_PARTNER: f"{{{pair:g}-l_fold}}", SINK_RESISTOR: "{l_sink}"}
    for index, line in enumerate(lines):
        name = line.split()[:1]
        if name and name[0] in lengths:
            lines[index] = re.sub(r"\bL=\S+", f"L={lengths[name[0]]}", line)
    return "\n".join(lines) + "\n"


def write_copy(source, target):
    Path(target).write_text(parametrize(Path(source).read_text()))


def write_bias_copy(source, target):
    Path(target).write_text(parametrize_bias(Path(source).read_text()))
