#!/usr/bin/env python3
"""NF lower bound, eq. 10's estimate and the linear-model NF of the input network against .noise,
and stage 1's Miller input with ro1: bench nfbound."""

import math
import os
import re
import subprocess
import sys
import textwrap

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import miller  # noqa: E402
import noisefig  # noqa: E402
import sparams  # noqa: E402
import wrdata  # noqa: E402

K = 1.380649e-23           # J/K
T0 = 290.0                 # K, the noise figure's reference and the source's temperature
RS = 50.0                  # ohm
BAND_HZ = (0.8e9, 2.5e9)   # the noise bench's band, where the linear model is held to .noise
EDGES = {"0g8": 0.8e9, "2g5": 2.5e9}   # where the bound is held to .noise
CENTRE_HZ = 1.6e9          # where stage 1's lumped values are read
FU_HZ = 2.5e9              # eq. (13)'s upper corner
NF_MAX_DB = 5.0            # the NF row, for eq. (13)
SPOTS = {"0g8": 0.8e9, "1g6": 1.6e9, "2g5": 2.5e9}   # where the lower bound and eq. 9 are printed
LOW_HZ = 0.1e9             # where eq. (1) is read against eq. (9)
FREQ_RTOL = 1e-6
# the stage-2 runs: (R, L, C) of the noiseless test branch; C = 1 F and L = 1 fH stand for none
ZT_RUNS = ((1e-3, 1e-15, 1.0), (100.0, 1e-15, 1.0), (1e-3, 1e-15, 1e-12),
           (1e-3, 10e-9, 1.0), (300.0, 1e-15, 1.0))
FORM_RTOL = 1e-3           # the fifth run against the two-port form fitted on the first four
I_TEST = 1e-3             # A, the current that reads Zth: small, so that little leaks into the tee
OP_ATOL = 1e-3             # V, the cut copy's bias against the whole amplifier's
TOP_INCLUDE = "/blocks/blolad.sp"   # the noise deck's include of the top, replaced by --top
LOG_FAULTS = ("error", "singular", "no convergence", "too small", "failed", "aborted")

AC_FILES = {"nfb_ac1.txt": ("v(gmc)", "i(vga)", "i(vda)", "i(vgp)", "i(vdp)", "i(vgq)", "i(vdq)"),
            "nfb_ac2.txt": ("v(gmc)", "i(vga)", "i(vda)"),
            "nfb_ac3.txt": ("i(vt)",)}
NOISE_COLUMNS = ("inoise_spectrum", "onoise_spectrum")
RUN_FILE = "nfb_run.txt"
RUN_KEYS = ("temp_c", "rg_ohm", "shunt_lad_ff", "shunt_g1_ff")
OP_FILES = ("nfb_op_whole.txt", "nfb_op_cut.txt")
# The top's ports on the parts deck's nets (benches/noise.sp's: rfin pc1, rfout pc2, rfin_lb pc3)
PORT_NETS = {"rfin": "pc1", "rfin_lb": "pc3", "rfout": "pc2", "iref": "iref", "band": "band",
             "vdd": "vdd", "vss": "0", "vssin": "0", "vssin_lb": "0"}


class BenchError(Exception):
    """The run cannot give a trustworthy figure."""


# ---- netlists ----

def spice_number(text):
    """A SPICE number with an optional scale suffix (units after it ignored, as SPICE does)."""
    value = miller.spice_value(text, units=True)
    if value is None:
        raise BenchError(f"'{text}' is not a number")
    if not math.isfinite(value):
        raise BenchError(f"'{text}' is not finite")
    return value


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments ('*' lines, '; ...') dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise BenchError(f"continuation with nothing before it: '{raw.strip()}'")
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def subckt(text, name):
    """(ports, element lines) of subcircuit name; exactly one definition."""
    lines = logical_lines(text)
    found = []
    for i, line in enumerate(lines):
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1].lower() == name.lower():
            body, ended = [], False
            for nxt in lines[i + 1:]:
                ended = nxt.split()[0].lower() == ".ends"
                if ended or nxt.split()[0].lower() == ".subckt":
                    break
                body.append(nxt)
            if not ended:
                raise BenchError(f"subckt {name} has no .ends")
            ports = [t for t in tok[2:] if "=" not in t and t.lower() != "params:"]
            found.append((ports, body))
    if len(found) != 1:
        raise BenchError(f"subckt {name}: {len(found)} definitions, expected 1")
    return found[0]


def instance(line):
    """(name, nodes, model) of an X line, parameters left out."""
    tok = [t for t in line.split() if "=" not in t]
    if len(tok) < 3 or tok[0][0] not in "xX":
        raise BenchError(f"not a subcircuit instance: '{line}'")
    return tok[0], tok[1:-1], tok[-1]


def stage1_instance(top_body):
    """(index, bus net, gate net, drain net) of the top's one stage1 instance: its ports g1
    (the gate bus, CF's top plate), g1m (M1's gates, behind RgM1) and d1."""
    hits = [(i, line) for i, line in enumerate(top_body)
            if line[0] in "xX" and instance(line)[2].lower() == "stage1"]
    if len(hits) != 1:
        raise BenchError(f"the top holds {len(hits)} stage1 instances, expected 1")
    i, line = hits[0]
    nodes = instance(line)[1]
    if len(nodes) != 5:
        raise BenchError(f"stage1 instance '{line}' has {len(nodes)} nodes, expected 5")
    return i, nodes[0], nodes[1], nodes[2]


def gate_resistor(body, bus, gate):
    """(index, value) of RgM1, the one resistor of the top from the bus to M1's gate net; the
    gate net must hold nothing else but the stage1 instance."""
    hits, others = [], []
    for i, line in enumerate(body):
        tok = line.split()
        nodes = instance(line)[1] if tok[0][0] in "xX" else tok[1:3]
        if gate not in nodes:
            continue
        if tok[0][0] in "rR" and len(tok) >= 4 and set(tok[1:3]) == {bus, gate}:
            hits.append((i, spice_number(tok[3])))
        elif not (tok[0][0] in "xX" and instance(line)[2].lower() == "stage1"):
            others.append(tok[0])
    if len(hits) != 1:
        raise BenchError(f"{len(hits)} resistors join {bus} and the gate net {gate}, "
                         "expected 1 (RgM1)")
    if others:
        raise BenchError(f"the gate net {gate} holds {', '.join(others)} beside RgM1 and stage1")
    return hits[0]


def cut_top(ports, body):
    """The top with stage 1 on new ports g1s, g1ms, d1s and without RgM1 (which the parts deck
    puts back, noiseless): (lines, bus, drain, RgM1's value)."""
    i, bus, gate, drain = stage1_instance(body)
    j, rg = gate_resistor(body, bus, gate)
    if {"g1s", "g1ms", "d1s"} & set(ports):
        raise BenchError("the top already has a port g1s, g1ms or d1s")
    tok = body[i].split()
    tok[1:4] = ["g1s", "g1ms", "d1s"]
    kept = [" ".join(tok) if k == i else line for k, line in enumerate(body) if k != j]
    lines = [f".subckt nfb_cut {' '.join(ports)} {bus} {drain} g1s g1ms d1s"]
    return lines + kept + [".ends nfb_cut"], bus, drain, rg


def stage1_passives(netlist):
    """The stage1 cell without M1 (every 4-node instance whose gate is the cell's port g1m)."""
    ports, body = subckt(netlist, "stage1")
    if len(ports) != 5:
        raise BenchError(f"stage1 has ports {ports}, expected g1 g1m d1 vdd vss")
    keep, fingers = [], 0
    for line in body:
        if line[0] in "xX":
            _, nodes, _ = instance(line)
            if len(nodes) == 4 and nodes[1] == ports[1]:
                fingers += 1
                continue
        keep.append(line)
    if fingers == 0:
        raise BenchError("stage1 holds no transistor on its gate port g1m")
    return [f".subckt nfb_s1p {' '.join(ports)}"] + keep + [".ends nfb_s1p"]


def couple_shunts(netlist):
    """The couple cell's plain capacitors to vss at lad and g1 (extraction's Cw lines), fF."""
    ports, body = subckt(netlist, "couple")
    if len(ports) < 3:
        raise BenchError(f"couple has ports {ports}")
    lad, g1, vss = ports[0], ports[1], ports[-1]
    out = {lad: 0.0, g1: 0.0}
    for line in body:
        tok = line.split()
        if tok[0][0] in "cC" and len(tok) >= 4:
            a, b = tok[1], tok[2]
            for node in (lad, g1):
                if {a, b} == {node, vss}:
                    out[node] += spice_number(tok[3]) * 1e15
    return out[lad], out[g1]


def noise_deck(text):
    """benches/noise.sp: (title, lines, the amplifier's instance name, the main band's sweep after
    'noise', and that noise line). The deck may hold a noise line a band; the main band's is the
    one whose sweep spans BAND_HZ."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError("the noise deck has no title line")
    noise = [line for line in lines if line.split()[:1] == ["noise"]]
    main = []
    for line in noise:
        tok = line.split()
        if len(tok) != 7 or tok[3] != "lin":
            raise BenchError(f"the noise deck's '{line.strip()}' is not 'noise v(out) SRC lin N F1 F2'")
        if (spice_number(tok[5]) <= BAND_HZ[0] * (1 + FREQ_RTOL)
                and spice_number(tok[6]) >= BAND_HZ[1] * (1 - FREQ_RTOL)):
            main.append(line)
    if len(main) != 1:
        raise BenchError(f"the noise deck needs one 'noise v(out) SRC lin N F1 F2' line over the "
                         f"main band, has {len(main)}")
    names = [instance(line)[0] for line in logical_lines(text)
             if line[0] in "xX" and instance(line)[2].lower() == "blolad"]
    if len(names) != 1:
        raise BenchError("the noise deck needs one blolad instance")
    return lines[0], lines[1:], names[0], " ".join(main[0].split()[3:]), main[0]


# ---- decks ----

def deck_whole(title, body, header, netlist_path, root, top_path, name, bus, drain, main):
    """benches/noise.sp with the header and cells, its top from top_path, and the operating
    point written before its main band's noise analysis (the line main)."""
    out = [title, header.rstrip(), f".include {netlist_path}"]
    dut = name.lower()
    tops = 0
    for line in body:
        line = line.replace("$ROOT", root)
        tok = line.split()
        if tok[:1] == [".include"] and len(tok) == 2 and tok[1].endswith(TOP_INCLUDE):
            line, tops = f".include {top_path}", tops + 1
        if line == main:
            out += ["op", f"wrdata {OP_FILES[0]} v({dut}.{bus}) v({dut}.{drain})", "destroy all"]
        out.append(line)
    if tops != 1:
        raise BenchError(f"the noise deck includes {TOP_INCLUDE} {tops} times, expected once")
    return out


def cut_instance(ports, root):
    """The cut copy's instance line on the parts deck's nets, and the lines that end its ports
    as benches/noise.sp does at the main band: band driven low through benches/band.sp, the
    low-band input ended in 50 ohm at 290 K (its noise counts, as a second antenna port's)."""
    nodes, extra = [], []
    for port in ports:
        if port not in PORT_NETS:
            raise BenchError(f"the top's port {port} is not one of {', '.join(PORT_NETS)}")
        nodes.append(PORT_NETS[port])
    missing = [p for p in ("rfin", "rfout", "iref", "vdd", "vss") if p not in ports]
    if missing:
        raise BenchError(f"the top has no port {', '.join(missing)}")
    if "band" in ports:
        extra.append(f".include {root}/benches/band.sp")
    if "rfin_lb" in ports:
        extra += ["Rsc3 pc3 0 nfb_rs290 r=50 temp=16.85", ".model nfb_rs290 r tnom=0"]
    return [f"Xc {' '.join(nodes)} gmc d1c g1sc g1msc d1sc nfb_cut", *extra]


def deck_parts(header, netlist_path, top_path, cut, passives, sweep, rg, ports, root):
    """The parts of the linear model on the cut copy of the top (see the module's docstring)."""
    out = ["* nfbound: the parts of the linear model at the whole amplifier's bias",
           header.rstrip(), f".include {netlist_path}", f".include {top_path}", *cut, *passives]
    out += ["Vdd vdd 0 {vdd}", "Iref vdd iref 100u", "Rref vdd iref 1meg",
            *cut_instance(ports, root)]
    out += f"""Vsc esc 0 dc 0 ac 0
Rsc esc pc1 50 noisy=0
RLc pc2 0 50 noisy=0
* input network: Ts (Vsc) and Zth (Iin) at the gate bus
Iin 0 gmc dc 0 ac 0
* stage 1 with RgM1, noiseless, through bias tees: bus (Vga) and drain (Vda, sensed by Hd)
Lgt gmc g1sc 1m
Cgt g1sc gac 1u
Vga gac 0 dc 0 ac 0
Rg1c g1sc g1msc {rg:.12g} noisy=0
Ldt d1c d1sc 1m
Cdt d1sc dac 1u
Vda dac 0 dc 0 ac 0
Hd hd 0 Vda 1
* stage 2 from d1 through a noiseless test branch; Zin2 (Vt driven, branch a short)
Rt d1c tt2 1m noisy=0
Lt tt2 tt3 1f
Ct tt3 tt4 1
Vt tt4 0 dc 0 ac 0
* stage 1's passives, bus and M1's gate net joined: gate driven (p) and drain driven (q)
Xp gp gp dp 0 0 nfb_s1p
Vgp gp 0 dc 0 ac 1
Vdp dp 0 dc 0 ac 0
Xq gq gq dq 0 0 nfb_s1p
Vgq gq 0 dc 0 ac 0
Vdq dq 0 dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option sparse
op""".splitlines()
    out += [f"wrdata {OP_FILES[1]} v(gmc) v(d1c)", "destroy all",
            "alter @vsc[acmag] = 1", "alter @vga[acmag] = 1", f"ac {sweep}",
            "wrdata nfb_ac1.txt " + " ".join(AC_FILES["nfb_ac1.txt"]), "destroy all",
            "alter @vsc[acmag] = 0", "alter @vga[acmag] = 0",
            f"alter @iin[acmag] = {I_TEST:g}", "alter @vda[acmag] = 1", f"ac {sweep}",
            "wrdata nfb_ac2.txt " + " ".join(AC_FILES["nfb_ac2.txt"]), "destroy all",
            "alter @iin[acmag] = 0", "alter @vda[acmag] = 0",
            "alter @vt[acmag] = 1", f"ac {sweep}",
            "wrdata nfb_ac3.txt " + " ".join(AC_FILES["nfb_ac3.txt"]), "destroy all",
            "alter @vt[acmag] = 0",
            f"noise v(hd) Vga {sweep}", "setplot noise1",
            "wrdata nfb_s1.txt " + " ".join(NOISE_COLUMNS), "destroy all"]
    for n, (r, ind, cap) in enumerate(ZT_RUNS):
        out += [f"alter rt = {r:g}", f"alter lt = {ind:g}", f"alter ct = {cap:g}",
                f"noise v(pc2) Vt {sweep}", "setplot noise1",
                f"wrdata nfb_t{n}.txt " + " ".join(NOISE_COLUMNS), "destroy all"]
    out += [".endc", ".end"]
    return out


def run_ngspice(directory, deck, lines):
    """Write and run one deck in directory; any failure is an error."""
    path = os.path.join(directory, deck)
    with open(path, "w", encoding="ascii") as fh:
        fh.write("\n".join(lines) + "\n")
    log = os.path.join(directory, deck.replace(".sp", ".log"))
    with open(log, "w", encoding="utf-8") as fh:
        res = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=fh,
                             stderr=subprocess.STDOUT, check=False)
    with open(log, encoding="utf-8", errors="replace") as fh:
        text = fh.read().lower()
    if res.returncode != 0:
        raise BenchError(f"ngspice {deck} exited {res.returncode} (see {log})")
    for word in LOG_FAULTS:
        if word in text:
            raise BenchError(f"ngspice {deck}: '{word}' in {log}")


def simulate(directory, header_path, netlist_path, temp_c, root, top_path, noise_path):
    """Write and run both decks in directory, and the run's own values in RUN_FILE."""
    def read(path):
        try:
            with open(path, encoding="utf-8") as fh:
                return fh.read()
        except OSError as err:
            raise BenchError(f"cannot read {path}: {err}") from err
    header, netlist = read(header_path), read(netlist_path)
    top, deck = read(top_path), read(noise_path)
    ports, body = subckt(top, "blolad")
    cut, bus, drain, rg = cut_top(ports, body)
    passives = stage1_passives(netlist)
    lad, g1 = couple_shunts(netlist)
    title, lines, name, sweep, main = noise_deck(deck)
    run_ngspice(directory, "nfb_whole.sp",
                deck_whole(title, lines, header, netlist_path, root, top_path, name, bus, drain,
                           main))
    run_ngspice(directory, "nfb_parts.sp",
                deck_parts(header, netlist_path, top_path, cut, passives, sweep, rg, ports, root))
    with open(os.path.join(directory, RUN_FILE), "w", encoding="ascii") as fh:
        for key, value in zip(RUN_KEYS, (temp_c, rg, lad, g1)):
            fh.write(f"{key} = {value:.12g}\n")


# ---- reading a run ----

def read_table(path, names, is_complex):
    """(freq, {name: values}) of a wrdata file (wr_singlescale, wr_vecnames); strict."""
    try:
        freq, values = wrdata.read_vectors(path, "frequency", names, is_complex, min_rows=2)
    except wrdata.MeasureError as err:
        raise BenchError(str(err)) from None
    if freq[0] <= 0:
        raise BenchError(f"{path}: frequency starts at {freq[0]:g} Hz")
    return freq, values


def read_keys(path, keys):
    """{key: value} from 'key = value' lines; every key once, nothing else."""
    try:
        with open(path, encoding="ascii") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise BenchError(f"cannot read {path}: {err}") from err
    out = {}
    for line in lines:
        key, sep, value = line.partition(" = ")
        if not sep or key not in keys or key in out:
            raise BenchError(f"{path}: unexpected line '{line}'")
        try:
            out[key] = float(value)
        except ValueError as err:
            raise BenchError(f"{path}: '{line}' is not a number") from err
        if not math.isfinite(out[key]):
            raise BenchError(f"{path}: '{line}' is not finite")
    if set(out) != set(keys):
        raise BenchError(f"{path}: missing {sorted(set(keys) - set(out))}")
    return out


def read_op(path):
    """The two node voltages of an operating-point file (wrdata puts the plot's scale first)."""
    try:
        with open(path, encoding="ascii") as fh:
            lines = fh.read().splitlines()
        head = lines[0].split()
        values = [float(x) for x in lines[1].split()]
    except (OSError, UnicodeDecodeError, IndexError, ValueError) as err:
        raise BenchError(f"{path}: no operating point ({err})") from err
    if (len(lines) != 2 or len(head) != 3 or len(values) != 3 or not head[1].startswith("v(")
            or not head[2].startswith("v(") or not all(math.isfinite(v) for v in values)):
        raise BenchError(f"{path}: expected a scale and two node voltages")
    return np.array(values[1:])


def read_run(directory):
    """Every file of a run, on one frequency grid: a dict of arrays and values."""
    try:
        freq, inoise = noisefig.read_noise(directory)
    except wrdata.MeasureError as err:
        raise BenchError(str(err)) from err
    try:
        band = sparams.read_band(directory)
    except sparams.MeasurementError as err:
        raise BenchError(str(err)) from err
    if band != 0:
        raise BenchError(f"the noise deck ran band {band}: nfbound holds the main band (band = 0)")
    run = {"f": freq, "inoise": inoise}
    tables = {}
    for name, cols in AC_FILES.items():
        tables[name] = read_table(os.path.join(directory, name), cols, True)
    names = ["nfb_s1.txt"] + [f"nfb_t{n}.txt" for n in range(len(ZT_RUNS))]
    for name in names:
        tables[name] = read_table(os.path.join(directory, name), NOISE_COLUMNS, False)
    for name, (f, _) in tables.items():
        if len(f) != len(freq) or np.any(np.abs(f / freq - 1) > FREQ_RTOL):
            raise BenchError(f"{name}: its grid is not the noise bench's")
    for f0 in (*BAND_HZ, *EDGES.values(), CENTRE_HZ, FU_HZ):
        if not np.any(np.abs(freq / f0 - 1) <= FREQ_RTOL):
            raise BenchError(f"the noise bench has no point at {f0 / 1e9:g} GHz")
    a1, a2 = tables["nfb_ac1.txt"][1], tables["nfb_ac2.txt"][1]
    i_t = -tables["nfb_ac3.txt"][1]["i(vt)"]
    run.update(ts=a1["v(gmc)"], zth=a2["v(gmc)"] / I_TEST,
               yin2=i_t / (1 - i_t * z_test(freq, *ZT_RUNS[0])),
               y11=-a1["i(vga)"], y21=-a1["i(vda)"], y12=-a2["i(vga)"], y22=-a2["i(vda)"],
               y12p=-a1["i(vgq)"], y22p=-a1["i(vdq)"], y11p=-a1["i(vgp)"])
    run["sd"] = tables["nfb_s1.txt"][1]["onoise_spectrum"] ** 2
    run["st"] = [tables[f"nfb_t{n}.txt"][1]["inoise_spectrum"] ** 2 for n in range(len(ZT_RUNS))]
    run.update(read_keys(os.path.join(directory, RUN_FILE), RUN_KEYS))
    whole, cut = (read_op(os.path.join(directory, p)) for p in OP_FILES)
    if np.any(np.abs(whole - cut) > OP_ATOL):
        raise BenchError(f"the cut copy's bias {cut} is not the whole amplifier's {whole}")
    return run


# ---- the model ----

def z_test(f, r, ind, cap):
    """The noiseless test branch R + jwL + 1/(jwC)."""
    w = miller.omega(f)
    return r + 1j * w * ind + 1.0 / (1j * w * cap)


def two_port_noise(f, st):
    """(Sv, Si, C) of stage 2's input noise from the test runs, and the fifth run's misfit.

    S(Zt) = Sv + |Zt|^2 Si + 2 (Re Zt Re C - Im Zt Im C), solved on the first four runs.
    """
    zt = [z_test(f, *run) for run in ZT_RUNS]
    rows = np.stack([np.stack([np.ones_like(z.real), np.abs(z) ** 2, 2 * z.real, -2 * z.imag],
                              axis=-1) for z in zt[:4]], axis=1)
    x = np.linalg.solve(rows, np.stack(st[:4], axis=-1)[..., None])[..., 0]
    sv, si, c = x[:, 0], x[:, 1], x[:, 2] + 1j * x[:, 3]
    misfit = np.max(np.abs(s_of_z(sv, si, c, zt[4]) / st[4] - 1))
    return sv, si, c, misfit


def s_of_z(sv, si, c, z):
    """<|vn + Z in|^2> of a noisy two-port fed from Z."""
    return sv + np.abs(z) ** 2 * si + 2 * np.real(z * c)


def lumped_stage1(f, y11, y12, y21, y22, at, cf, rg):
    """The paper's stage 1 read from its Y at the bus at index at: (gm1, Cpi1, CBC, Gd, Cd).
    CF (bus to d1) and the series RgM1 are taken off first, so that Cpi1, Cgd1 and gm1 are
    M1's own, behind its gate resistance; CBC = CF + Cgd1."""
    w = miller.omega(f[at])
    y = np.array([[y11[at], y12[at]], [y21[at], y22[at]]], dtype=complex)
    y -= 1j * w * cf * np.array([[1, -1], [-1, 1]])
    z = np.linalg.inv(y)
    z[0, 0] -= rg
    y = np.linalg.inv(z)
    cgd = -y[0, 1].imag / w
    return y[1, 0].real, y[0, 0].imag / w - cgd, cf + cgd, y[1, 1].real, y[1, 1].imag / w - cgd


def y_lumped(f, gm1, cpi1, cbc, gd, cd, cf=0.0, rg=0.0):
    """Y11, Y12, Y21, Y22 of the lumped stage 1 at the bus: M1 (gm1, Cpi1, Cgd1 = CBC - CF,
    Gd, Cd) behind the series rg, and CF from the bus to d1."""
    w = miller.omega(f)
    cgd = cbc - cf
    yi = (1j * w * (cpi1 + cgd), -1j * w * cgd, gm1 - 1j * w * cgd, gd + 1j * w * (cd + cgd))
    d = 1 + rg * yi[0]
    ycf = 1j * w * cf
    return (yi[0] / d + ycf, yi[1] / d - ycf, yi[2] / d - ycf,
            yi[3] - rg * yi[1] * yi[2] / d + ycf)


def to_source(f, sn, zth, ts, y11, y21):
    """Noise-factor share of a noise current density sn at d1 (d1 shorted)."""
    return sn * np.abs(1 + zth * y11) ** 2 / (np.abs(y21) ** 2 * np.abs(ts) ** 2
                                              * 4 * K * T0 * RS)


def rg_at_d1(f, rg, t, cm, cgd, gm1, zth, y11, y21):
    """Noise current density at d1 (d1 shorted, the bus fed from Zth) of RgM1, in series
    between the bus (CF's plate) and M1's gate:
      vg = en / (1 + jw Cm Rg), <|en|^2> = 4kT Rg, Cm: the gate net's capacitance;
      short-circuit currents In1 = jw Cm vg into the bus, In2 = (gm1 - jw Cgd) vg into d1;
      at d1: In2 - Y21 Zth In1 / (1 + Zth Y11)."""
    w = miller.omega(f)
    vg = 1.0 / (1 + 1j * w * cm * rg)
    i1, i2 = 1j * w * cm * vg, (gm1 - 1j * w * cgd) * vg
    return 4 * K * t * rg * np.abs(i2 - y21 * zth * i1 / (1 + zth * y11)) ** 2


def f_network(zth, ts, t_ratio, rg=0.0):
    """F - 1 of the passive input network (Nyquist on Zth, source at T0), less a series rg."""
    return t_ratio * ((zth.real - rg) / (RS * np.abs(ts) ** 2) - 1.0)


def eq10_network(zth, ts):
    """Eq. (10)'s ZS and Z2 of any passive input network: ZS = RS Ts, Z2 = Zth - RS Ts."""
    zs = RS * ts
    return zs, zth - zs


def eq10_estimate(f, zth, ts, t_ratio, sm, gm1, cpi1, cbc):
    """Eq. (10), the paper's estimate, on the network up to M1's gate, zth = Zth + RgM1: RgM1
    sits in Z2 and, through Nyquist on Re zth, in F_net as a series source term; Rn = gamma/gm1
    (Sm/(4k T0 gm1^2)) alone takes the w^2 C^2 term. (F_net, Rn, ZS, Z2, NF in dB)."""
    f_net = f_network(zth, ts, t_ratio)
    rn = sm / (4 * K * T0 * gm1 ** 2)
    zs, z2 = eq10_network(zth, ts)
    f_bound = 1 + f_net + (miller.nf_eq10(f, zs, z2, cpi1 + cbc, rn, RS) - 1)
    nf_bound = miller.db10(f_bound)
    return f_net, rn, zs, z2, nf_bound


def lower_bound(f, zth, ts, t_ratio, sm, y11, y21):
    """The exact NF lower bound: the passive input network (Nyquist on Zth) and M1's drain noise
    Sm at d1 (d1 shorted) referred through stage 1's measured Y11, Y21 at the bus; RgM1, RL1 and
    stage 2 noiseless. Every source left out is independent of these and shares their transfer
    to the output, so the figure cannot lie above .noise of the same circuit."""
    return miller.db10(1 + f_network(zth, ts, t_ratio) + to_source(f, sm, zth, ts, y11, y21))


def analyse(run):
    """Everything the bench prints and plots, from a run (read_run).

    Zth and Ts are the input network's at the gate bus (CF's plate); RgM1 lies behind it, in
    stage 1. Each term is referred to the source EMF (source at T0, circuit at T):
      F_net - 1 = (T/T0) (Re Zth / (RS |Ts|^2) - 1)                       the passive input
      Sn at d1:  Sn |1 + Zth Y11|^2 / (|Y21|^2 |Ts|^2 4k T0 RS)            drain, RL1, stage 2, Rg
      F_lower = 1 + F_net + Sm at d1, through the measured Y                the lower bound
      F_eq10 = 1 + F_net' + Rn RS (1/|ZS|^2 + |1 + Z2/ZS|^2 |w C|^2),      the estimate, with
      Zth' = Zth + Rg, ZS = RS Ts, Z2 = Zth' - RS Ts, C = Cpi1 + CBC, Rn = Sm/(4k T0 gm1^2).
    Stage 1's Miller input (eq. 9) takes ZL1 = 1/(gd + jw Cd + Yin2): gd = 1/RL1 + 1/ro1 and Cd
    from the lumped stage 1, Yin2 stage 2's side of d1 as measured."""
    f = run["f"]
    t = run["temp_c"] + 273.15
    t_ratio = t / T0
    nf_noise = noisefig.noise_figure_db(run["inoise"])
    at = int(np.argmin(np.abs(f - CENTRE_HZ)))
    w = miller.omega(f)
    rg = run["rg_ohm"]
    # CF and the drawn coupling at the bus, from the passives alone
    cf = -run["y12p"][at].imag / w[at]
    gm1, cpi1, cbc, gd, cd = lumped_stage1(f, run["y11"], run["y12"], run["y21"], run["y22"], at,
                                           cf, rg)
    if min(gm1, cpi1, cbc - cf, gd, cd, cf) <= 0:
        raise BenchError("stage 1's lumped values are not all positive")
    y11, y12, y21, y22 = y_lumped(f, gm1, cpi1, cbc, gd, cd, cf, rg)
    zth, ts = run["zth"], run["ts"]
    # stage 2 as the load sees it
    sv, si, c, misfit = two_port_noise(f, run["st"])
    if misfit > FORM_RTOL:
        raise BenchError(f"stage 2's fifth noise run misses the two-port form by {misfit:.2e}")
    yd1 = y22 - y12 * y21 / (y11 + 1.0 / zth)
    sn2 = np.abs(yd1) ** 2 * s_of_z(sv, si, c, 1.0 / yd1)
    f_net = f_network(zth, ts, t_ratio)
    f_s1 = to_source(f, run["sd"], zth, ts, y11, y21)
    f_s2 = to_source(f, sn2, zth, ts, y11, y21)
    sn_rg = rg_at_d1(f, rg, t, cpi1 + cbc - cf, cbc - cf, gm1, zth, y11, y21)
    f_rg = to_source(f, sn_rg, zth, ts, y11, y21)
    nf_lin = miller.db10(1 + f_net + f_s1 + f_s2 + f_rg)
    # M1's own drain noise: stage 1's less its passives' (Nyquist on their drain admittance)
    g_pas = run["y22p"].real
    sm = run["sd"] - 4 * K * t * g_pas
    nf_lower = lower_bound(f, zth, ts, t_ratio, sm, run["y11"], run["y21"])
    f_net_g, rn, zs, z2, nf_bound = eq10_estimate(f, zth + rg, ts, t_ratio, sm, gm1, cpi1, cbc)
    band = (f >= BAND_HZ[0] * (1 - FREQ_RTOL)) & (f <= BAND_HZ[1] * (1 + FREQ_RTOL))
    edge = {tag: int(np.argmin(np.abs(f - f0))) for tag, f0 in EDGES.items()}
    spot = {tag: int(np.argmin(np.abs(f - f0))) for tag, f0 in SPOTS.items()}
    # stage 1's Miller input with ro1 and stage 2 in place (eq. 9)
    rd = 1 / gd                                   # RL1 || ro1
    a = gm1 * rd
    zl1 = 1.0 / (gd + 1j * w * cd + run["yin2"])
    r9, c9 = miller.series_rc(f, miller.zin_stage1(f, gm1, zl1, cbc, cpi1))
    # the same in place from the measured Y (CF, RgM1 and gm1's phase lag in)
    y11m, y12m, y21m, y22m = (run[k] for k in ("y11", "y12", "y21", "y22"))
    r_in, c_in = miller.series_rc(f, 1 / (y11m - y12m * y21m / (y22m + run["yin2"])))
    eq1_err = miller.eq1_error(LOW_HZ, gm1, rd, cd, cpi1, cbc)
    c2 = cpi1 + cbc * (1 + a)
    iu = int(np.argmin(np.abs(f - FU_HZ)))
    fl13 = float(miller.fl_min_eq13(f[iu], 10 ** (NF_MAX_DB / 10) - f_net_g[iu], zs[iu], z2[iu],
                                    rn[iu], gm1, rd, RS, cpi1))
    out = {
        "nf_lin_err_db": np.max(np.abs(nf_lin - nf_noise)[band]),
        "nf_bound_err_db": max(abs(nf_bound[i] - nf_noise[i]) for i in edge.values()),
        "nf_lower_minus_noise_db": np.max((nf_lower - nf_noise)[band]),
    }
    for tag, i in edge.items():
        out[f"nf_bound_minus_noise_{tag}_db"] = nf_bound[i] - nf_noise[i]
    for tag, i in spot.items():
        out[f"nf_lower_{tag}_db"] = nf_lower[i]
    for tag, i in edge.items():
        out[f"nf_noise_{tag}_db"] = nf_noise[i]
        out[f"nf_linear_{tag}_db"] = nf_lin[i]
        out[f"nf_bound_{tag}_db"] = nf_bound[i]
        out[f"f_net_{tag}"] = f_net[i]
        out[f"f_stage1_{tag}"] = f_s1[i]
        out[f"f_stage2_{tag}"] = f_s2[i]
        out[f"f_rg_{tag}"] = f_rg[i]
    out["nf_noise_1g6_db"] = nf_noise[spot["1g6"]]
    out.update(gm1_ms=gm1 * 1e3, cpi1_ff=cpi1 * 1e15, cbc_ff=cbc * 1e15,
               cgd1_ff=(cbc - cf) * 1e15, cf_ff=cf * 1e15, gd_ms=gd * 1e3, cd_ff=cd * 1e15,
               rl1_ohm=1 / g_pas[at], rg_ohm=run["rg_ohm"],
               gds1_ms=(gd - g_pas[at]) * 1e3, rd1_ohm=rd,
               one_plus_a=1 + a, eq1_err_0g1_pct=eq1_err * 100)
    for tag, i in spot.items():
        out[f"r_eq9_{tag}_ohm"] = r9[i]
        out[f"c2_eq9_{tag}_pf"] = c9[i] * 1e12
    for tag, i in spot.items():
        out[f"r_in_{tag}_ohm"] = r_in[i]
        out[f"c2_in_{tag}_pf"] = c_in[i] * 1e12
    out["gm1_lag_ps"] = (-(y21m[at] - y21[at]).imag / w[at]) / gm1 * 1e12
    for tag, i in edge.items():
        out[f"gamma_{tag}"] = sm[i] / (4 * K * t * gm1)
    out.update(shunt_lad_ff=run["shunt_lad_ff"], shunt_g1_ff=run["shunt_g1_ff"],
               c2_eq12_pf=c2 * 1e12, fl_eq12_ghz=1 / (2 * np.pi * RS * c2) / 1e9,
               fl_min_eq13_ghz=fl13 / 1e9)
    for name, value in out.items():
        if not np.isfinite(value) and name != "fl_min_eq13_ghz":
            raise BenchError(f"{name} is not finite")
    curves = dict(f=f, nf_noise=nf_noise, nf_lin=nf_lin, nf_bound=nf_bound, nf_lower=nf_lower,
                  zs=zs, z2=z2, rn=rn, f_net=f_net_g, gm1=gm1, gd=gd, cpi1=cpi1, cbc=cbc, iu=iu)
    return out, curves


# ---- the plot ----

def plot(directory, png, stamp):
    """NF across the band (.noise, linear model, eq. 10's estimate, the lower bound) and eq. 10's
    estimate at fu against the lower band corner (eqs. 10, 12, 13), from a recorded run."""
    out, cv = analyse(read_run(directory))
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    iu = cv["iu"]
    a = cv["gm1"] / cv["gd"]
    fl = np.linspace(0.3e9, 1.6e9, 131)
    c2 = 1 / (2 * np.pi * fl * RS)                    # eq. (12), MOSFET form: C2 = 1/(wl RS)
    cbc = (c2 - cv["cpi1"]) / (1 + a)
    ok = cbc > 0
    f_b = 1 + cv["f_net"][iu] + (miller.nf_eq10(cv["f"][iu], cv["zs"][iu], cv["z2"][iu],
                                                    cv["cpi1"] + cbc[ok], cv["rn"][iu], RS) - 1)
    fig, (top, ax) = plt.subplots(2, 1, figsize=(6.4, 6.4))
    band = (cv["f"] >= BAND_HZ[0] * (1 - FREQ_RTOL)) & (cv["f"] <= BAND_HZ[1] * (1 + FREQ_RTOL))
    fg = cv["f"][band] / 1e9
    top.plot(fg, cv["nf_noise"][band], label=".noise, whole amplifier")
    top.plot(fg, cv["nf_lin"][band], "--", label=f"linear model, {out['nf_lin_err_db']:.3f} dB off")
    top.plot(fg, cv["nf_bound"][band], ":", label="eq. 10 estimate, same input network")
    top.plot(fg, cv["nf_lower"][band], "-.", label="lower bound, input network and M1 exact: "
             f"at least {-out['nf_lower_minus_noise_db']:.2f} dB below .noise")
    top.set_xlabel("frequency (GHz)")
    top.set_ylabel("NF (dB)")
    top.grid(True, lw=0.3)
    top.legend(fontsize=7)
    ax.plot(fl[ok] / 1e9, miller.db10(f_b), label=f"eq. 10 estimate at {FU_HZ / 1e9:g} GHz, "
            "CBC from eq. 12")
    ax.axhline(NF_MAX_DB, color="k", lw=0.8, ls="--", label=f"NF row, {NF_MAX_DB:g} dB")
    ax.plot([out["fl_eq12_ghz"]], [out["nf_bound_2g5_db"]], "o", label="this design (its CBC)")
    ax.plot([out["fl_eq12_ghz"]], [out["nf_noise_2g5_db"]], "s",
            label=".noise at 2.5 GHz, whole amplifier")
    if np.isfinite(out["fl_min_eq13_ghz"]):
        ax.axvline(out["fl_min_eq13_ghz"], color="grey", lw=0.8, ls=":",
                   label=f"eq. 13: least corner {out['fl_min_eq13_ghz']:.3f} GHz")
    ax.set_xlabel("lower band corner fl (GHz)")
    ax.set_ylabel(f"NF at {FU_HZ / 1e9:g} GHz (dB)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    fig.text(0.01, 0.005, "\n".join(textwrap.wrap(stamp, 120)), fontsize=6, va="bottom")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(png, dpi=100)
    plt.close(fig)


# ---- CLI ----

def figures_text(out):
    return "".join(f"{name} = {value:.9g}\n" for name, value in out.items())


def main(argv):
    """nfbound.py [--top FILE] [--deck FILE]   run at this corner ($SIGNOFF_DIR, _HEADER, _NETLIST, _TEMP)
    nfbound.py --from DIR                     the figures of a recorded run
    nfbound.py --plot DIR PNG STAMP           the NF and eq. 13 plot from a recorded run"""
    prog = "nfbound"
    args = argv[1:]
    try:
        if args[:1] == ["--plot"]:
            if len(args) != 4:
                raise BenchError("usage: --plot DIR PNG STAMP")
            plot(args[1], args[2], args[3])
            return 0
        if args[:1] == ["--from"]:
            if len(args) != 2:
                raise BenchError("usage: --from DIR")
            directory = args[1]
        else:
            opts = {"--top": "blocks/blolad.sp", "--deck": "benches/noise.sp"}
            while args:
                flag = args.pop(0)
                if flag not in opts or not args:
                    raise BenchError(f"unknown option or missing value: '{flag}'")
                opts[flag] = args.pop(0)
            env = {}
            for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
                if not os.environ.get(key):
                    raise BenchError(f"{key} is not set")
                env[key] = os.environ[key]
            directory = env["SIGNOFF_DIR"]
            root = os.getcwd()
            simulate(directory, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                     spice_number(env["SIGNOFF_TEMP"]), root,
                     os.path.join(root, opts["--top"]), os.path.join(root, opts["--deck"]))
        out, _ = analyse(read_run(directory))
    except (BenchError, np.linalg.LinAlgError) as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(figures_text(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
