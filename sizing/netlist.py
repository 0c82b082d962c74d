import re
from pathlib import Path

# finger width (um), length (um) and size parameter of every sized ota device
DEVICES = {
    "XMT": (4, 1, "n_tail"),
    "XM1": (4, 1, "f_in"), "XM2": (4, 1, "f_in"),
    "XMP1": (8, 1, "n_src"), "XMP2": (8, 1, "n_src"),
    "XMPC1": (8, 1, "f_pc"), "XMPC2": (8, 1, "f_pc"),
    "XMNC1": (4, 0.5, "f_nc"), "XMNC2": (4, 0.5, "f_nc"),
    "XMN1": (4, 1, "n_fix"), "XMN2": (4, 1, "n_fix"),
    "XMN3": (4, 1, "n_cmc"), "XMN4": (4, 1, "n_cmc"),
}
VARIABLES = ["f_in", "n_tail", "n_sink", "f_pc", "f_nc", "l_fold"]

# the fold headroom is the drop of the unit current across this resistor of the bias block
FOLD_RESISTOR = "XR3"


def derived(sizes):
    """All device counts from the sampled variables."""
    counts = dict(sizes)
    counts["n_cmc"] = sizes["n_sink"] // 2
    counts["n_fix"] = sizes["n_sink"] - counts["n_cmc"]
    counts["n_src"] = sizes["n_tail"] // 2 + sizes["n_sink"]
    return counts


def parametrize(text):
    """Copy of the xschem ota netlist with W and nf of each sized device as parameters."""
    lines = text.replace("\n+", " ").splitlines()
    out, seen = [], set()
    for line in lines:
        name = line.split()[0] if line.strip() else ""
        if name in DEVICES:
            finger, length, param = DEVICES[name]
            width = f"({finger}*{param})"
            if not re.search(rf"\bL={length}\b", line):
                raise ValueError(f"{name}: expected L={length} in the ota netlist")

            def expression(match):
                body = match.group(2)
                body = re.sub(r"\bnf\b", param, body)
                body = re.sub(r"\bW\b", width, body)
                return f"{match.group(1)}={{{body}}}"

            line = re.sub(r"\b(ad|as|pd|ps|nrd|nrs)='([^']*)'", expression, line)
            line = re.sub(r"\bW=\S+", f"W={{{width}}}", line)
            line = re.sub(r"\bnf=\S+", f"nf={{{param}}}", line)
            seen.add(name)
        out.append(line)
    missing = set(DEVICES) - seen
    if missing:
        raise ValueError(f"ota netlist lacks {sorted(missing)}")
    return "\n".join(out) + "\n"


def parametrize_bias(text):
    """Copy of the xschem bias netlist with the length of the fold-headroom resistor as a parameter."""
    lines = text.replace("\n+", " ").splitlines()
    found = 0
    for index, line in enumerate(lines):
        if line.split()[:1] == [FOLD_RESISTOR]:
            if not re.search(r"\bL=\S+", line):
                raise ValueError(f"{FOLD_RESISTOR}: no length in the bias netlist")
            lines[index] = re.sub(r"\bL=\S+", "L={l_fold}", line)
            found += 1
    if found != 1:
        raise ValueError(f"bias netlist holds {found} resistors {FOLD_RESISTOR}, not one")
    return "\n".join(lines) + "\n"


def write_copy(source, target):
    Path(target).write_text(parametrize(Path(source).read_text()))


def write_bias_copy(source, target):
    Path(target).write_text(parametrize_bias(Path(source).read_text()))
