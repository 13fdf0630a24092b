#!/usr/bin/env python3
"""The extracted top in one self-contained SPICE file (make netlist).

    netlist.py OUT COMMIT

Joins, in this order: the extracted drawn cells (build/extracted/CELL.spice, from signoff
extract), the coil model and the ladder (schematic, off core) and the top (blocks/blolad.sp).
Fails unless every extracted cell has its schematic's ports in the same order, every instance
of the top names a cell given here with as many nodes as its ports, and no .include or .lib is
left: the kit's .lib line is the user's.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRAWN = ("couple", "stage1", "stage2", "bias")
TOP = "blolad"


class NetlistError(Exception):
    """The parts do not make a netlist that can be trusted."""


def read(path):
    try:
        with open(path, encoding="ascii") as fh:
            return fh.read()
    except (OSError, UnicodeDecodeError) as err:
        raise NetlistError(f"cannot read {path}: {err}") from None


def statements(text):
    """SPICE statements: '+' lines joined, comments ('*' lines, '; ...') dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"continuation with nothing before it: '{raw.strip()}'")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(text, where):
    """{name: (ports, body statements)}; a name defined twice or left open fails."""
    found, name = {}, None
    for line in statements(text):
        tok = line.split()
        word = tok[0].lower()
        if word == ".subckt":
            if name is not None:
                raise NetlistError(f"{where}: .subckt {tok[1]} inside {name}")
            name = tok[1].lower()
            if name in found:
                raise NetlistError(f"{where}: {name} defined twice")
            ports = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
            found[name] = (ports, [])
        elif word == ".ends":
            if name is None:
                raise NetlistError(f"{where}: .ends with no .subckt")
            name = None
        elif name is not None:
            found[name][1].append(line)
        elif word in (".include", ".lib", ".inc"):
            continue
        else:
            raise NetlistError(f"{where}: '{line}' outside any subcircuit")
    if name is not None:
        raise NetlistError(f"{where}: {name} has no .ends")
    return found


def own_lines(text):
    """The file's lines without its .include and .lib lines (their parts come in their own turn)."""
    return [ln for ln in text.splitlines()
            if ln.split()[:1] not in ([".include"], [".inc"], [".lib"])]


def instances(body):
    """(name, node count, cell) of each X line, parameters left out."""
    out = []
    for line in body:
        if line[0] in "xX":
            tok = [t for t in line.split() if "=" not in t]
            out.append((tok[0], len(tok) - 2, tok[-1].lower()))
    return out


def build(commit, root=ROOT):
    """The file's text, from the parts under root."""
    parts, cells = [], {}
    for cell in DRAWN:
        path = os.path.join(root, "build", "extracted", f"{cell}.spice")
        text = read(path)
        got = subckts(text, path)
        if list(got) != [cell]:
            raise NetlistError(f"{path}: holds {sorted(got)}, expected {cell} alone")
        sch = subckts(read(os.path.join(root, "blocks", f"{cell}.sp")), f"blocks/{cell}.sp")
        if [p.lower() for p in got[cell][0]] != [p.lower() for p in sch[cell][0]]:
            raise NetlistError(f"{path}: ports {' '.join(got[cell][0])}, but blocks/{cell}.sp "
                               f"has {' '.join(sch[cell][0])}")
        cells.update(got)
        parts.append((f"{cell}: extracted by Magic (capacitance), build/extracted/{cell}.spice",
                      own_lines(text)))
    for name in ("coil", "ladder", TOP):
        path = os.path.join(root, "blocks", f"{name}.sp")
        text = read(path)
        got = subckts(text, f"blocks/{name}.sp")
        if name not in got or set(got) & set(cells):
            raise NetlistError(f"blocks/{name}.sp: holds {sorted(got)}")
        cells.update(got)
        parts.append((f"{name}: blocks/{name}.sp", own_lines(text)))
    for name, (_, body) in cells.items():
        for inst, nodes, cell in instances(body):
            if cell.startswith("sky130_"):
                continue
            if cell not in cells:
                raise NetlistError(f"{name}: {inst} names {cell}, which is not given here")
            if nodes != len(cells[cell][0]):
                raise NetlistError(f"{name}: {inst} has {nodes} nodes, {cell} has "
                                   f"{len(cells[cell][0])} ports")
    ports = " ".join(cells[TOP][0])
    head = [
        "* Blolad, wideband LNA on SKY130: the extracted top as one netlist.",
        f"* Generated by make netlist (tools/netlist.py) at commit {commit}; do not edit.",
        "* couple, stage1, stage2 and bias are Magic's extractions of the drawn cells",
        "* (capacitance only, no gate resistance: the top holds M1's as RgM1); the ladder and",
        "* coils are their lumped models (off core); blolad is blocks/blolad.sp.",
        "* The kit's models are the user's: include them before this file, for example",
        "*   .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
        f"* Pins: .subckt {TOP} {ports}",
        "* Bias: 100 uA into iref from vdd (1.62 to 1.98 V).",
    ]
    out = head
    for title, lines in parts:
        out += ["", f"* ---- {title}"] + lines
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: netlist.py OUT COMMIT\n")
        return 2
    try:
        text = build(argv[2])
    except NetlistError as err:
        sys.stderr.write(f"netlist: error: {err}\n")
        return 1
    with open(argv[1], "w", encoding="ascii") as fh:
        fh.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
