#!/usr/bin/env python3
"""The bench `model`: the Verilog-A model fitted at this corner in each band, beside the
transistors: S21 at 1.6 GHz, the compression sweep of benches/compress.sp (P1dB, and the model's
gain falling with drive), NF over the band, and at tt the two-tone; at the low band (band = 1, in
the sub-folder lb/) S21 at 0.6 GHz and NF over 0.4 to 0.8 GHz."""

import math
import os
import re
import shutil
import subprocess
import sys
import threading

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import compress  # noqa: E402
import fit  # noqa: E402
import noisefig  # noqa: E402
import spectrum  # noqa: E402
from sparams import LOW_SPOT_HZ, SPOT_HZ  # noqa: E402

HERE = os.path.join(ROOT, "model")
TWOTONE_DECK = os.path.join(ROOT, "benches", "twotone.sp")
NOISE_DECK = os.path.join(ROOT, "benches", "noise.sp")
TOP = os.path.join(ROOT, "blocks", "blolad.sp")
COMPRESS_DECK = os.path.join(ROOT, "benches", "compress.sp")
# DC grids about the bias (offset start, stop, step; V): gate and drain
DVG = "-0.06 0.06 0.01"
DVD = "-0.2 0.2 0.04"
# The blocks that the model replaces, with their ports. stage1's g1 is the gate bus (CF's plate),
# g1m M1's gates behind RgM1 (branch_lb's likewise, with RgM1b): the model's stage 1 has one gate
# node, at the selected device's gates, so its feedback MIM moves behind the top's Rg (1 ohm). Its
# S21 at 1.6 GHz, tt, schematic: 0.016 dB off the cells' there, 0.11 dB with the model on the bus
# and RgM1 left out. branch_lb's coupling cap and gate feed (its elements on neither d1 nor M1b's
# gates) stay netlist elements (branch_lb_feed), the rest is in the fit (branch_lb_stage).
REPLACED = {"stage1": ("g1", "g1m", "d1", "vdd", "vss"),
            "stage2": ("g2", "d2", "pk", "vdd", "vss"),
            "bias": ("iref", "vb1", "vb2", "vdd", "vss"),
            "branch_lb": ("lad", "g1", "g1m", "vf", "d1", "vss"),
            "ctl": ("band", "vb1", "vf1", "vf1b", "g1", "g1b", "d1", "vdd", "vss", "vssin",
                    "vssin_lb")}
KEPT = ("ladder", "ladder_lb", "couple", "coil")
BRANCH = "branch_lb"
BRANCH_STAGE = ("g1", "g1m", "d1", "vss")     # branch_lb_stage's ports
BRANCH_FEED = ("lad", "g1", "g1m", "vf", "d1", "vss")   # branch_lb_feed's ports
# ctl_load's ports: ctl's elements on either gate bus or d1 (the shunts, the d1 trim), their gates
# on band and its inverse bandx, their returns on vss and the input grounds
CTL_LOAD = ("g1", "g1b", "d1", "band", "bandx", "vss", "vssin", "vssin_lb")
WIRE_HOPS = 2           # series L and R elements of one drawn wire between two blocks' ports
# Each band: its sub-folder of the run folder, the inputs' order on the top (p1 is driven), where
# S21 is held (centre) and printed (edges), the block simulations' span and the fit's card name.
BANDS = {0: dict(sub="", inputs="p1 p3", centre=("", 1.6e9),
                 edges=(("0g8", 0.8e9), ("2g5", 2.5e9)), span=(0.8e9, 2.5e9)),
         1: dict(sub="lb", inputs="p3 p1", centre=("", 0.6e9),
                 edges=(("0g4", 0.4e9), ("0g8", 0.8e9)), span=(0.4e9, 0.8e9))}
# The stimulus lines of benches/twotone.sp that model/model.sp must repeat word for word.
STIMULUS = re.compile(r"^(Vt1|Vt2|Rs|Xd|R2|R3|tran|alter|linearize|wrdata|save)\b",
                      re.IGNORECASE)
# The lines of benches/noise.sp that model/noise.sp must repeat word for word.
NOISE_STIMULUS = re.compile(r"^(Vs\w*|Rs\w*|\.model|RL|Xd|noise|setplot|wrdata|option|if|else|"
                            r"end)\b", re.IGNORECASE)
# Those of benches/compress.sp that model/compress.sp must repeat word for word.
COMPRESS_STIMULUS = re.compile(r"^(Vt|Rs|Xd|R2|R3|save|let|foreach|alter|tran|linearize|wrdata|"
                               r"end)\b", re.IGNORECASE)
BAND_PIN_V = 0.1        # the band pin's largest distance from its rail at the bias, V
ABOVE_P1DB = 5.0        # the model's gain must not rise with drive up to its P1dB + this, dB


class BenchError(Exception):
    """A step failed: the bench prints the reason and exits 1."""


def env(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set (run the bench through signoff)")
    return value


def fill(template, out, **names):
    """Copy a deck template into the run folder with its @NAME@ fields filled."""
    with open(template, encoding="ascii") as fh:
        text = fh.read()
    for key, value in names.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BenchError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    with open(out, "w", encoding="ascii") as fh:
        fh.write(text)


def start_ngspice(folder, deck):
    log = open(os.path.join(folder, deck.replace(".sp", ".log")), "w", encoding="ascii")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT), log


def finish_ngspice(folder, deck, proc_log, outputs):
    """Wait for a run; fail on a non-zero exit, an error line or a missing output file."""
    proc, log = proc_log
    rc = proc.wait()
    log.close()
    path = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(path, encoding="ascii", errors="replace") as fh:
        text = fh.read()
    bad = [ln.strip() for ln in text.splitlines()
           if re.search(r"\berror\b|\bfatal\b|singular matrix|timestep too small", ln, re.I)]
    if rc != 0 or bad:
        raise BenchError(f"ngspice {deck} failed (exit {rc}): {bad[0] if bad else 'see ' + path}")
    for name in outputs:
        p = os.path.join(folder, name)
        if not (os.path.isfile(p) and os.path.getsize(p) > 0):
            raise BenchError(f"ngspice {deck} wrote no {name} (see {path})")


def ngspice(folder, deck, outputs):
    finish_ngspice(folder, deck, start_ngspice(folder, deck), outputs)


def figure(path, name):
    """The number of a 'name = number' line in a file that ngspice wrote."""
    with open(path, encoding="ascii", errors="replace") as fh:
        for line in fh:
            m = re.fullmatch(rf"\s*{name}\s*=\s*(\S+)\s*", line)
            if m:
                try:
                    value = float(m.group(1))
                except ValueError:
                    break
                if not math.isfinite(value):
                    break
                return value
    raise BenchError(f"{path}: no finite {name}")


def subckts(path):
    """{name: text} of the .subckt ... .ends blocks of a netlist."""
    blocks, name, lines = {}, None, []
    with open(path, encoding="ascii", errors="replace") as fh:
        for line in fh:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                name, lines = words[1], []
            if name is not None:
                lines.append(line)
                if words and words[0].lower() == ".ends":
                    blocks[name] = "".join(lines)
                    name = None
    return blocks


def element_nodes(line):
    """The nodes of one element line of a cell (continuations joined): X its words before the
    model, parameters left out; M four; R, C, L, D two."""
    words = [w for w in line.split() if "=" not in w]
    kind = words[0][0].lower()
    if kind == "x":
        return words[1:-1]
    if kind == "m":
        return words[1:5]
    if kind in "rcld":
        return words[1:3]
    raise BenchError(f"{BRANCH}: cannot read the element '{line.strip()}'")


def cell_lines(netlist, cell):
    """The logical lines of a cell of signoff's netlist (continuations joined, comments out),
    from its .subckt line to its .ends."""
    text = subckts(netlist).get(cell)
    if text is None:
        raise BenchError(f"{netlist}: no subcircuit {cell}")
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def ctl_load(netlist):
    """ctl's elements that load stage 1 as the cell ctl_load (ports CTL_LOAD): those on either
    gate bus or on d1 (the two gate shunts and the d1 trim's MIM), and those on their inner nodes
    (the trim's switch behind its MIM); their gates are the band pin and its inverse (bandx,
    ctl's inverter output, the gate of the shunt on g1b), which the block simulations drive at
    their rails, and their returns vss, vssin and vssin_lb, which are ground there. The rest of
    ctl (pull-down, inverter, feed switches) loads neither gate bus nor d1, and its inverter, held
    at band = 1, slowed every DC point of the low band's block simulations at ff_cold to minutes
    of CPU."""
    lines = cell_lines(netlist, "ctl")
    ports = lines[0].split()[2:]
    if tuple(ports) != REPLACED["ctl"]:
        raise BenchError(f"{netlist}: ctl has ports {' '.join(ports)}, expected "
                         f"{' '.join(REPLACED['ctl'])}")
    net = dict(zip(REPLACED["ctl"], ports))
    elements = [(line, element_nodes(line)) for line in lines[1:-1]]
    buses = {net["g1"], net["g1b"], net["d1"]}
    gates = {nodes[1] for line, nodes in elements
             if line[0] in "xX" and len(nodes) == 4 and net["g1b"] in (nodes[0], nodes[2])
             and nodes[1] not in ports}
    if len(gates) != 1:
        raise BenchError(f"{netlist}: ctl's shunt on g1b is not driven by one inverse of band")
    bandx = gates.pop()
    taken, reach = set(), set(buses)
    while True:
        more = {k for k, (_, nodes) in enumerate(elements)
                if k not in taken and reach & set(nodes)}
        if not more:
            break
        taken |= more
        reach |= {n for k in more for n in elements[k][1]} - set(ports) - {bandx}
    # an extracted capacitor to another of ctl's ports (vdd, vb1, a feed: each held at DC) goes
    # to vss, the block simulations' AC ground
    others = set(ports) - {net[p] for p in CTL_LOAD if p != "bandx"}
    part = []
    for k in sorted(taken):
        line, ns = elements[k]
        if line[0] in "cC" and len(ns) == 2 and others & set(ns):
            words = line.split()
            words[1:3] = [net["vss"] if n in others else n for n in words[1:3]]
            line, ns = " ".join(words), element_nodes(" ".join(words))
        part.append((line, ns))
    nodes = {n for _, ns in part for n in ns}
    outside = nodes & others
    shunts = [ns for line, ns in part if line[0] in "xX" and len(ns) == 4
              and {net["g1"], net["g1b"]} & {ns[0], ns[2]}]
    gated = {ns[1] for line, ns in part if line[0] in "xX" and len(ns) == 4}
    if (outside or len(shunts) < 2 or net["d1"] not in nodes
            or not gated <= {net["band"], bandx, net["vss"]}):
        raise BenchError(f"{netlist}: ctl's elements on g1, g1b and d1 are not two shunts and a "
                         f"trim driven by band and one inverse of it"
                         + (f" (they reach {', '.join(sorted(outside))})" if outside else ""))
    names = {**net, "bandx": bandx}
    return (f".subckt ctl_load {' '.join(names[p] for p in CTL_LOAD)}\n"
            + "\n".join(line for line, _ in part) + "\n.ends ctl_load\n")


def split_branch(netlist):
    """branch_lb of signoff's netlist as two cells: branch_lb_stage (ports g1 g1m d1 vss: every
    element on d1 or on M1b's gates, so M1b, its dummies and CFb, which the fit holds) and
    branch_lb_feed (ports lad g1 g1m vf d1 vss: the rest, Cc1b and Rf1b, and the extraction's
    capacitors from d1 or M1b's gates to the input or the feed, which stay netlist elements
    beside the fit that never saw them). Returns the two cells' texts."""
    lines = cell_lines(netlist, BRANCH)
    ports = lines[0].split()[2:]
    if tuple(ports) != REPLACED[BRANCH]:
        raise BenchError(f"{netlist}: {BRANCH} has ports {' '.join(ports)}, expected "
                         f"{' '.join(REPLACED[BRANCH])}")
    net = dict(zip(REPLACED[BRANCH], ports))
    stage, feed = [], []
    for line in lines[1:-1]:
        nodes = element_nodes(line)
        stray = line[0] in "cC" and {net["lad"], net["vf"]} & set(nodes)
        on_stage = {net["d1"], net["g1m"]} & set(nodes)
        (stage if on_stage and not stray else feed).append((line, nodes))
    for name, part, allowed in (("branch_lb_stage", stage, BRANCH_STAGE),
                                ("branch_lb_feed", feed, BRANCH_FEED)):
        if not part:
            raise BenchError(f"{netlist}: {BRANCH} leaves {name} empty")
        outside = {n for _, nodes in part for n in nodes} & ({net[p] for p in REPLACED[BRANCH]}
                                                             - {net[p] for p in allowed})
        if outside:
            raise BenchError(f"{netlist}: {name} would need {', '.join(sorted(outside))}")
    return tuple(f".subckt {name} {' '.join(net[p] for p in allowed)}\n"
                 + "\n".join(line for line, _ in part) + f"\n.ends {name}\n"
                 for name, part, allowed in (("branch_lb_stage", stage, BRANCH_STAGE),
                                             ("branch_lb_feed", feed, BRANCH_FEED)))


def passives(netlist, out):
    """The kept cells (ladder, ladder_lb, couple, coil) of signoff's netlist, as they are there,
    and branch_lb_feed."""
    blocks = subckts(netlist)
    missing = [c for c in KEPT if c not in blocks]
    if missing:
        raise BenchError(f"{netlist}: no subcircuit {', '.join(missing)}")
    with open(out, "w", encoding="ascii") as fh:
        fh.write("* ladder, ladder_lb, couple and coil from signoff's netlist of this corner,\n"
                 "* and branch_lb's coupling cap and gate feed (model/bench.py)\n")
        fh.write("\n".join(blocks[c] for c in KEPT))
        fh.write(split_branch(netlist)[1])


def read_top():
    """The top's instances of the replaced cells ({cell: {port: net}}) and its other lines."""
    with open(TOP, encoding="ascii") as fh:
        lines = fh.read().splitlines()
    found, kept = {}, []
    for line in lines:
        words = line.split(";")[0].split()
        if words and words[0][0] in "xX" and words[-1] in REPLACED:
            cell = words[-1]
            if cell in found or len(words) != len(REPLACED[cell]) + 2:
                raise BenchError(f"{TOP}: cannot read the instance of {cell}: {line.strip()}")
            found[cell] = dict(zip(REPLACED[cell], words[1:-1]))
            continue
        kept.append(line)
    if set(found) != set(REPLACED):
        raise BenchError(f"{TOP}: no instance of {', '.join(sorted(set(REPLACED) - set(found)))}")
    s1, lb, ctl = found["stage1"], found[BRANCH], found["ctl"]
    pins = next((ln.split(";")[0].split()[2:] for ln in lines
                 if ln.split()[:1] == [".subckt"]), [])
    joined = ((s1["d1"], lb["d1"]), (s1["d1"], ctl["d1"]), (s1["g1"], ctl["g1"]),
              (lb["g1"], ctl["g1b"]), (s1["vss"], ctl["vss"]), (ctl["vssin"], "vssin"),
              (ctl["vssin_lb"], "vssin_lb"))
    if (any(not wired(kept, a, b) for a, b in joined) or ctl["vf1"] == ctl["vf1b"]
            or not {"vssin", "vssin_lb"} <= set(pins)):
        raise BenchError(f"{TOP}: stage1, {BRANCH} and ctl are not joined as the model assumes")
    return found, kept


def wired(lines, a, b):
    """Whether nets a and b are one net or the two ends of a drawn wire: a chain of at most
    WIRE_HOPS series L and R elements of the top."""
    ends = [ln.split(";")[0].split()[1:3] for ln in lines
            if ln.split() and ln.split()[0][0] in "lLrR" and len(ln.split()) >= 4]
    reach = {a}
    for _ in range(WIRE_HOPS):
        reach |= {n for pair in ends if reach & set(pair) for n in pair}
    return b in reach


def band_nets(found, band):
    """(selected gate net, selected bus, other gate bus, selected feed, other feed, selected
    device's source net, the other bus's shunt return) of a band."""
    s1, lb, ctl = found["stage1"], found[BRANCH], found["ctl"]
    if band == 0:
        return (s1["g1m"], s1["g1"], lb["g1"], ctl["vf1"], ctl["vf1b"], s1["vss"],
                ctl["vssin_lb"])
    return lb["g1m"], lb["g1"], s1["g1"], ctl["vf1b"], ctl["vf1"], lb["vss"], ctl["vssin"]


def top_model(out, band=0):
    """blocks/blolad.sp with stage1, stage2, bias, ctl and branch_lb replaced by one blolad_amp
    instance of the band (card amp; its g1 on the selected device's gate net, behind its Rg, its
    s1 on that device's source net, its d1 and sup1 (RL1's return) on stage1's d1 and supply; its
    gx on the other branch's gate bus, its sx on that bus's shunt return),
    branch_lb's feed cell, the gate bias lines held at 0 V (increments) to the bias block's
    ground, and ctl's feed switches as the band sets them: the selected feed on vb1, the other
    pulled down to vss (their on-resistance, under 0.1 kohm at tt, is left out beside Rf's
    29 kohm). The selected gate net must reach its bus through one resistor alone. The wires to
    the cells that the model takes in (d1b, g1t, g1bt, the shunts' returns) stay, their far ends
    open but for their own capacitance; the band line's wire goes."""
    found, kept = read_top()
    s1, s2, b, lb, ctl = (found[c] for c in ("stage1", "stage2", "bias", BRANCH, "ctl"))
    gate, bus, other, feed, off, source, ret = band_nets(found, band)
    elements = [ln for ln in kept if ln.split() and ln.split()[0][0] not in "*.+"]
    on_gate = [ln for ln in elements if gate in ln.split(";")[0].split()[1:]]
    rg = [ln for ln in on_gate
          if ln.split()[0][0] in "rR" and set(ln.split()[1:3]) == {bus, gate}]
    if len(rg) != 1 or on_gate != rg:
        raise BenchError(f"{TOP}: expected one resistor, the gate's Rg, alone on {gate} "
                         f"(found {len(on_gate)} lines)")
    model = [f"* blolad_amp in place of stage1, stage2, bias, ctl and branch_lb's stage part, "
             f"band {band} (model/bench.py)",
             f"Namp {gate} {s1['d1']} {source} {s1['vdd']} {s2['g2']} {s2['d2']} {s2['pk']} "
             f"{s2['vss']} {other} {ret} amp",
             "Xlbf " + " ".join(lb[p] for p in BRANCH_FEED) + " branch_lb_feed",
             f"Vb1 {b['vb1']} {b['vss']} 0",
             f"Vb2 {b['vb2']} {b['vss']} 0",
             f"Vfs {feed} {ctl['vb1']} 0",
             f"Vfo {off} {ctl['vss']} 0"]
    # the band line's wire (band pin to ctl) carries no signal and ends at ctl: left out, so that
    # the model's top has no use of band (the view's subcircuits have no band pin)
    line_nets = {"band", ctl["band"]}
    kept = [ln for ln in kept if ln.lstrip().startswith(("*", "."))
            or not line_nets & set(ln.split(";")[0].split()[1:3])]
    at = next(i for i, ln in enumerate(kept) if ln.split() and ln.split()[0].lower() == ".ends")
    with open(out, "w", encoding="ascii") as fh:
        fh.write("\n".join(kept[:at] + model + kept[at:]) + "\n")


def stimulus(path, pattern=STIMULUS):
    with open(path, encoding="ascii") as fh:
        return [" ".join(ln.split()) for ln in fh if pattern.match(ln.strip())]


def check_stimulus():
    """model/model.sp's sources, ports and analyses are benches/twotone.sp's."""
    ours, theirs = stimulus(os.path.join(HERE, "model.sp")), stimulus(TWOTONE_DECK)
    extra = [ln for ln in ours if ln.lower().startswith("alter vt1 ac")]
    ours = [ln for ln in ours if ln not in extra]
    if ours != theirs:
        diff = next((a, b) for a, b in zip(ours + [""] * 99, theirs + [""] * 99) if a != b)
        raise BenchError(f"model/model.sp's stimulus differs from benches/twotone.sp's: "
                         f"{diff[0]!r} against {diff[1]!r}")


def check_deck_stimulus(name, bench, pattern):
    """model/NAME's lines that PATTERN picks are the bench deck's, word for word."""
    ours, theirs = stimulus(os.path.join(HERE, name), pattern), stimulus(bench, pattern)
    if ours != theirs:
        diff = next((a, b) for a, b in zip(ours + [""] * 99, theirs + [""] * 99) if a != b)
        raise BenchError(f"model/{name}'s stimulus differs from "
                         f"{os.path.relpath(bench, ROOT)}'s: {diff[0]!r} against {diff[1]!r}")


def check_noise_stimulus():
    """model/noise.sp's source, load, grid and output are benches/noise.sp's."""
    check_deck_stimulus("noise.sp", NOISE_DECK, NOISE_STIMULUS)


def noise_deck(folder, header, netlist, band=0):
    """benches/noise.sp on the transistors at a band, in FOLDER/noise, with the corner's header."""
    return twotone_deck(folder, header, netlist, NOISE_DECK, "noise", band)


def noise_figures(folder, header, netlist, band=0):
    """The model's NF (model/noise.sp in FOLDER, the band's fit) against the transistors'
    (benches/noise.sp in FOLDER/noise) at every grid point of the band, both through
    tools/noisefig.py. The two decks run side by side: steps() calls this after the transistors'
    own benches have finished. The low band's names carry _lb."""
    check_noise_stimulus()
    fill(os.path.join(HERE, "noise.sp"), os.path.join(folder, "noise.sp"), HEADER=header,
         ROOT=ROOT, BAND=str(band))
    sub = noise_deck(folder, header, netlist, band)
    started = [(f, start_ngspice(f, "noise.sp")) for f in (folder, sub)]
    try:
        for f, proc_log in started:
            finish_ngspice(f, "noise.sp", proc_log, (noisefig.NOISE_FILE,))
    finally:
        for _, (proc, _) in started:
            if proc.poll() is None:
                proc.kill()
                proc.wait()
    for f in (folder, sub):
        if noisefig.read_band(f) != band:
            raise BenchError(f"{f}/noise.sp ran band {noisefig.read_band(f)}, not {band}")
    f_m, in_m = noisefig.read_noise(folder)
    f_t, in_t = noisefig.read_noise(sub)
    if f_m.shape != f_t.shape or np.any(np.abs(f_m - f_t) > 1e-6 * f_t):
        raise BenchError("model/noise.sp's grid is not benches/noise.sp's")
    model = dict(noisefig.figures(f_m, in_m, band))
    transistor = dict(noisefig.figures(f_t, in_t, band))
    err = np.abs(noisefig.noise_figure_db(in_m) - noisefig.noise_figure_db(in_t))
    x = "_lb" if band else ""
    out = [(f"nf{x}_err_db", float(np.max(err))),
           (f"nf{x}_err_ghz", float(f_t[np.argmax(err)] / 1e9))]
    for tag in (LOW_SPOT_HZ if band else SPOT_HZ):
        out += [(f"nf{x}_model_{tag}_db", model[f"nf{x}_{tag}_db"]),
                (f"nf{x}_noise_{tag}_db", transistor[f"nf{x}_{tag}_db"])]
    return out


def check_compress_stimulus():
    """model/compress.sp's source, ports, levels and analyses are benches/compress.sp's."""
    check_deck_stimulus("compress.sp", COMPRESS_DECK, COMPRESS_STIMULUS)


def twotone_deck(folder, header, netlist, bench=TWOTONE_DECK, name="twotone", band=0):
    """A bench deck (benches/twotone.sp) on the transistors, in FOLDER/NAME, with the corner's
    header; at band 1 with the deck parameter band set last, as signoff's `at` sets it."""
    sub = os.path.join(folder, name)
    os.makedirs(sub, exist_ok=True)
    with open(bench, encoding="ascii") as fh:
        lines = fh.read().replace("$ROOT", ROOT).splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    if band:
        ends = [i for i, ln in enumerate(deck) if ln.strip().lower() == ".end"]
        if not ends:
            raise BenchError(f"{bench}: no .end")
        deck.insert(ends[-1], f".param band={band}")
    with open(os.path.join(sub, f"{name}.sp"), "w", encoding="ascii") as fh:
        fh.write("\n".join(deck) + "\n")
    return sub


class Transistors:
    """The transistors' own benches in the run folder (compress; at tt twotone first), one after
    the other beside the model's steps, so that the bench runs two ngspice at most."""

    def __init__(self, folder, header, netlist, corner):
        self.runs = []
        if corner == "tt":
            self.runs.append((twotone_deck(folder, header, netlist), "twotone.sp"))
        self.runs.append((twotone_deck(folder, header, netlist, COMPRESS_DECK, "compress"),
                          "compress.sp"))
        self.done, self.proc, self.stop = {}, None, False
        self.lock = threading.Lock()
        self.thread = threading.Thread(target=self._run)
        self.thread.start()

    def _run(self):
        for sub, deck in self.runs:
            with self.lock:
                if self.stop:
                    return
                self.proc = start_ngspice(sub, deck)
            self.proc[0].wait()
            self.done[deck] = (sub, self.proc)

    def finish(self, deck, outputs):
        """Wait for a deck's run; its folder, or BenchError if it failed."""
        self.thread.join()
        if deck not in self.done:
            raise BenchError(f"the transistors' {deck} did not run")
        sub, proc_log = self.done[deck]
        finish_ngspice(sub, deck, proc_log, outputs)
        return sub

    def kill(self):
        with self.lock:
            self.stop = True
            if self.proc is not None and self.proc[0].poll() is None:
                self.proc[0].kill()
        self.thread.join()


def gain_rise(points, p1db_dbm):
    """The largest rise of the gain from one level to the next, over the levels up to
    p1db_dbm + ABOVE_P1DB (0 when it never rises), dB."""
    upto = [g for p, g in points if p <= p1db_dbm + ABOVE_P1DB]
    return max([0.0] + [b - a for a, b in zip(upto, upto[1:])])


def gain_err(points, points_t, p1db_dbm):
    """The largest |model - transistor| gain over the levels up to p1db_dbm + ABOVE_P1DB, dB;
    the two sweeps must hold the same levels."""
    if [round(p, 6) for p, _ in points] != [round(p, 6) for p, _ in points_t]:
        raise BenchError("the model's and the transistors' compression levels differ")
    return max(abs(g - gt) for (p, g), (_, gt) in zip(points, points_t)
               if p <= p1db_dbm + ABOVE_P1DB)


def iip3(folder):
    """tools/spectrum.py's IIP3 of the two-tone files in folder: its dict."""
    levels = []
    for name in spectrum.TWOTONE_FILES:
        path = os.path.join(folder, name)
        d = spectrum.read_wrdata(path)
        levels.append(spectrum.twotone_level(
            spectrum.column(d, "time", path), spectrum.column(d, "v(e)", path),
            spectrum.column(d, "v(p2)", path), spectrum.TWOTONE_F1, spectrum.TWOTONE_F2,
            *spectrum.TWOTONE_WINDOW))
    return spectrum.iip3(levels)


# Stage 1's instances in model/stages.sp and model/swing.sp a band: the selected device's gate
# bus and gates on g1, the other branch's on gx, ctl's band pin on vband, the shunts' returns
# (vssin, vssin_lb, which the top grounds through its straps) and the trim's switch on ground.
STAGE_ONE = {0: ("Xs1 g1 g1 d1 vs1 0 stage1", "Xlb gx gx d1 0 branch_lb_stage",
                 "Xctl g1 gx d1 vband vbandx 0 0 0 ctl_load"),
             1: ("Xs1 gx gx d1 vs1 0 stage1", "Xlb g1 g1 d1 0 branch_lb_stage",
                 "Xctl gx g1 d1 vband vbandx 0 0 0 ctl_load")}


def rails(band):
    """The levels of ctl's shunt gates in the block simulations: band and its inverse."""
    return {"BANDLEVEL": "{vdd1}" if band else "0", "BANDXLEVEL": "0" if band else "{vdd1}"}


def s21_lines(band, who, source, out):
    """ngspice lines: S21 = 2 V(p2)/V(source) at the band's centre and edges, into the file out
    as s21_WHO_db (centre) and s21_WHO_EDGE_db."""
    b = BANDS[band]
    lines = []
    for k, (tag, f0) in enumerate((b["centre"],) + b["edges"]):
        name = f"s21_{who}_{tag}_db" if tag else f"s21_{who}_db"
        lines += [f"ac lin 1 {f0:g} {f0:g}", f"let s21 = db(2*v(p2)/v({source}))",
                  f'echo "{name} = $&s21" {">" if k == 0 else ">>"} {out}']
    return "\n".join(lines)


def fit_band(folder, band, header, netlist, temp_c):
    """The transistors' operating point and S21 at a band (model/amp.sp), the block simulations
    about that bias (model/stages.sp, model/swing.sp), the fit (params.inc) and the model's top
    and passives, all in folder: (parameters, residuals)."""
    os.makedirs(folder, exist_ok=True)
    found, _ = read_top()
    gate, _, other, _, _, source, _ = band_nets(found, band)
    b = BANDS[band]
    fill(os.path.join(HERE, "amp.sp"), os.path.join(folder, "amp.sp"), HEADER=header,
         NETLIST=netlist, ROOT=ROOT, BAND=str(band), INPUTS=b["inputs"], GSEL=gate, GX=other,
         SRC=source, DONE=found["stage1"]["d1"], VDDONE=found["stage1"]["vdd"],
         VBONE=found["ctl"]["vb1"], BANDNET=found["ctl"]["band"], CTLVSS=found["ctl"]["vss"],
         S21=s21_lines(band, "transistor", "e1", "amp_s21.txt"))
    ngspice(folder, "amp.sp", ("bias.inc", "amp_s21.txt"))
    with open(os.path.join(folder, "branch_lb_stage.spice"), "w", encoding="ascii") as fh:
        fh.write(split_branch(netlist)[0] + ctl_load(netlist))
    # the shunts' gates at the rails: the band pin sits within BAND_PIN_V of its rail (31 uA of
    # pull-down through the driver's 1 kohm), about 1 % of the on shunt's conductance
    bias = fit.read_bias(os.path.join(folder, "bias.inc"))
    rail = bias["vdd1"] if band else 0.0
    if abs(bias["vband"] - rail) > BAND_PIN_V:
        raise BenchError(f"the band pin sits at {bias['vband']:.4g} V, not within {BAND_PIN_V} V "
                         f"of its rail {rail:.4g} V at band {band}")
    stage_one = "\n".join(STAGE_ONE[band])
    fill(os.path.join(HERE, "stages.sp"), os.path.join(folder, "stages.sp"),
         HEADER=header, NETLIST=netlist, DVG=DVG, DVD=DVD, STAGEONE=stage_one,
         SWEEP="lin 18 {:g} {:g}".format(*b["span"]), **rails(band))
    ngspice(folder, "stages.sp", ("y_g.txt", "y_d.txt", "y_p.txt", "y_x.txt", "dc1.txt",
                                  "dc2.txt", "noise_on.txt", "noise_off.txt", "noise2_on.txt",
                                  "noise2_off.txt", "noise_pk.txt"))
    grid = {s: "{} {} {} {} {} {} {} {}".format(f"Vg{s}s", *fit.WIDE[s][0], f"Vd{s}s",
                                                *fit.WIDE[s][1]) for s in "12"}
    fill(os.path.join(HERE, "swing.sp"), os.path.join(folder, "swing.sp"),
         HEADER=header, NETLIST=netlist, GRIDONE=grid["1"], GRIDTWO=grid["2"],
         STAGEONE=stage_one, **rails(band))
    ngspice(folder, "swing.sp", ("wide1.txt", "wide2.txt"))
    params, residuals = fit.fit(folder, temp_c, b["span"])
    with open(os.path.join(folder, "params.inc"), "w", encoding="ascii") as fh:
        fh.write(fit.model_card("amp", params))
    passives(netlist, os.path.join(folder, "passives.spice"))
    top_model(os.path.join(folder, "top_model.sp"), band)
    return params, residuals


def s21_errors(folder, band):
    """|model - transistor| S21 at the band's centre and the largest of it and the edges."""
    b = BANDS[band]
    model = os.path.join(folder, "model_s21.txt")
    transistor = os.path.join(folder, "amp_s21.txt")
    s21_m, s21_t = figure(model, "s21_model_db"), figure(transistor, "s21_transistor_db")
    edges = [abs(figure(model, f"s21_model_{tag}_db")
                 - figure(transistor, f"s21_transistor_{tag}_db")) for tag, _ in b["edges"]]
    return s21_m, s21_t, abs(s21_m - s21_t), max(edges + [abs(s21_m - s21_t)])


def run():
    folder = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner, temp_c = env("SIGNOFF_CORNER"), float(env("SIGNOFF_TEMP"))
    if not shutil.which("ngspice") or not shutil.which("openvaf"):
        raise BenchError("ngspice and openvaf must be on PATH")
    check_stimulus()
    check_compress_stimulus()
    check_noise_stimulus()
    os.makedirs(folder, exist_ok=True)
    stale = ["bias.inc", "params.inc", "blolad.osdi", "wide1.txt", "wide2.txt"]
    stale += [f"compress_{k}.txt" for k in range(compress.LEVELS)]
    for name in stale:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    shutil.rmtree(os.path.join(folder, BANDS[1]["sub"]), ignore_errors=True)

    transistors = Transistors(folder, header, netlist, corner)
    try:
        return steps(folder, header, netlist, temp_c, transistors, corner)
    finally:
        transistors.kill()


def steps(folder, header, netlist, temp_c, transistors, corner):
    """The main band's fit and model runs, the low band's (in FOLDER/lb), and the transistors'
    compression, (at tt) two-tone and noise in both bands beside the model's."""
    params, residuals = fit_band(folder, 0, header, netlist, temp_c)
    osdi = os.path.join(folder, "blolad.osdi")
    res = subprocess.run(["openvaf", os.path.join(HERE, "blolad.va"), "-o", osdi],
                         cwd=folder, capture_output=True, text=True, check=False)
    if res.returncode != 0 or not os.path.isfile(osdi):
        raise BenchError(f"openvaf failed: {(res.stdout + res.stderr).strip()}")
    fill(os.path.join(HERE, "model.sp"), os.path.join(folder, "model.sp"), HEADER=header,
         ROOT=ROOT)
    ngspice(folder, "model.sp", ("model_s21.txt",) + spectrum.TWOTONE_FILES)
    fill(os.path.join(HERE, "compress.sp"), os.path.join(folder, "compress.sp"), HEADER=header,
         ROOT=ROOT)
    ngspice(folder, "compress.sp", tuple(f"compress_{k}.txt" for k in range(compress.LEVELS)))

    # the low band: its own fit, M1b selected and M1's branch deselected
    lb = os.path.join(folder, BANDS[1]["sub"])
    params_lb, residuals_lb = fit_band(lb, 1, header, netlist, temp_c)
    shutil.copy(osdi, os.path.join(lb, "blolad.osdi"))
    fill(os.path.join(HERE, "lb.sp"), os.path.join(lb, "model.sp"), HEADER=header,
         S21=s21_lines(1, "model", "e1", "model_s21.txt"))
    ngspice(lb, "model.sp", ("model_s21.txt",))

    s21_m, s21_t, err, band_err = s21_errors(folder, 0)
    model = iip3(folder)
    out = [("iip3_dbm", model["iip3_dbm"]), ("s21_err_db", err),
           ("s21_model_db", s21_m), ("s21_transistor_db", s21_t),
           ("iip3_im3_slope", model["im3_slope"]), ("s21_band_err_db", band_err)]
    s21_m, s21_t, err, band_err = s21_errors(lb, 1)
    out += [("s21_lb_err_db", err), ("s21_lb_model_db", s21_m), ("s21_lb_transistor_db", s21_t),
            ("s21_lb_band_err_db", band_err)]
    missed = []
    out += part("compression", missed, lambda: compression(folder, transistors))
    if corner == "tt":
        out += part("two-tone", missed, lambda: twotone_figures(transistors, model))
    out += part("noise", missed, lambda: noise_figures(folder, header, netlist))
    out += part("low-band noise", missed, lambda: noise_figures(lb, header, netlist, 1))
    out += list(params.items()) + list(residuals.items())
    out += [(f"{k}_lb", v) for k, v in {**params_lb, **residuals_lb}.items()]
    return out, missed


PART_ERRORS = (BenchError, fit.FitError, spectrum.MeasureError, OSError)


def part(name, missed, figures):
    """The figures of one part of the bench (compression, two-tone, noise); a part that fails
    leaves its figures out, so that its rows read as not measured, and the others stand."""
    try:
        return figures()
    except PART_ERRORS as err:
        missed.append(f"{name}: {err}")
        return []


def compression(folder, transistors):
    """The model's compression sweep beside the transistors' (benches/compress.sp)."""
    points = compress.gains(folder)
    _, p1db_m = compress.p1db(points)
    sub = transistors.finish("compress.sp",
                             tuple(f"compress_{k}.txt" for k in range(compress.LEVELS)))
    points_t = compress.gains(sub)
    _, p1db_t = compress.p1db(points_t)
    return [("p1db_model_dbm", p1db_m), ("p1db_transistor_dbm", p1db_t),
            ("p1db_err_db", abs(p1db_m - p1db_t)), ("gain_rise_db", gain_rise(points, p1db_m)),
            ("gain_err_db", gain_err(points, points_t, p1db_m)),
            ("gain_err_top_db", points[-1][1] - points_t[-1][1])]


def twotone_figures(transistors, model):
    """The transistors' two-tone IIP3 (tt) beside the model's."""
    sub = transistors.finish("twotone.sp", spectrum.TWOTONE_FILES)
    two = iip3(sub)
    return [("iip3_twotone_dbm", two["iip3_dbm"]),
            ("iip3_model_minus_twotone_db", model["iip3_dbm"] - two["iip3_dbm"])]


def main():
    """Exit 1 when the fit or the model's own runs fail; a part that fails (compression,
    two-tone, noise) is named on stderr and its figures are left out, so that signoff reads its
    rows as not measured (failed) while the rest, IIP3 among them, stand."""
    try:
        out, missed = run()
        for name, value in out:
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
    except PART_ERRORS as err:
        sys.stderr.write(f"model bench: {err}\n")
        return 1
    for text in missed:
        sys.stderr.write(f"model bench: {text}; its figures are left out\n")
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
