"""Tests of tools/nfbound.py, the command bench `nfbound`: the exact NF lower bound, the eq. 10
estimate and the linear-model NF of "Design Trade-offs and Limitations of a LC-Ladder and
Capacitive Feedback LNA", section 5.1, against .noise of the whole amplifier, and stage 1's Miller
figures with ro1. The bench runs on a known linear network (tests/cases/nfbound_*.sp) whose
estimate and lower bound are worked by hand here; planted bugs (tests/faults/nfbound_*.patch,
applied to a copy of tools/) must fail that check, and a referral without its cross term must put
the lower bound above .noise; garbled input must fail."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import miller  # noqa: E402
import nfbound  # noqa: E402

CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
K = 1.380649e-23
T0 = 290.0
RS = 50.0
TEMP_C = 27.0

# The known network (tests/cases/nfbound_cells.sp and nfbound_top.sp), typed in again here.
NET = dict(l1=7.8e-9, c1=1.6e-12, l2=4.1e-9, c_lad=0.23e-12, cc1=30e-12, c_g1=0.05e-12,
           rf1=25e3, rg=2.0, gm1=60e-3, cgs=0.4e-12, cgd=0.1e-12, cf=0.25e-12, gamma=1.2,
           rl1=250.0, cl1=1e-12)
TOL_DB = 0.005


def bench_env(directory):
    env = dict(os.environ)
    env.update(SIGNOFF_DIR=str(directory), SIGNOFF_HEADER=str(CASES / "nfbound_header.sp"),
               SIGNOFF_NETLIST=str(CASES / "nfbound_cells.sp"), SIGNOFF_TEMP=f"{TEMP_C:g}")
    return env


def run_tool(args, env=None, tools=ROOT / "tools"):
    """Run a copy of nfbound.py from the project's root: (rc, {figure: value}, stderr)."""
    res = subprocess.run([sys.executable, str(tools / "nfbound.py"), *args], cwd=ROOT, env=env,
                         capture_output=True, text=True, check=False)
    figs = {}
    if res.returncode == 0:
        for line in res.stdout.splitlines():
            name, sep, value = line.partition(" = ")
            assert sep, line
            figs[name] = float(value)
    return res.returncode, figs, res.stdout, res.stderr


@pytest.fixture(scope="module")
def known_run(tmp_path_factory):
    """The bench once on the known network: (run folder, figures)."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    directory = tmp_path_factory.mktemp("nfbound_known")
    rc, figs, _, err = run_tool(["--top", "tests/cases/nfbound_top.sp"], bench_env(directory))
    assert rc == 0, err
    return directory, figs


# ---- the known answer, worked by hand ----

def input_network(f, n):
    """Thevenin at the gate bus (CF's plate, before RgM1) of the known input network: (Ts, Zth),
    step by step."""
    w = 2 * np.pi * f
    zc = lambda c: 1 / (1j * w * c)                       # noqa: E731
    par = lambda a, b: a * b / (a + b)                    # noqa: E731
    zsh = par(miller.z_coil(f, n["l1"]), zc(n["c1"]))     # L1 (with its loss) || C1 at rfin
    zs = par(RS, zsh)
    ts, z = zs / RS, zs + miller.z_coil(f, n["l2"])       # series L2
    ts, z = ts * zc(n["c_lad"]) / (z + zc(n["c_lad"])), par(z, zc(n["c_lad"]))   # shunt at lad
    z = z + zc(n["cc1"])                                  # series Cc1
    zg = par(n["rf1"], zc(n["c_g1"]))                     # Rf1 to AC ground || shunt at g1
    ts, z = ts * zg / (z + zg), par(z, zg)
    return ts, z


def bound_by_hand(f, n, temp_c=TEMP_C, cap_factor=1.0):
    """Eq. 10 with eq. 11 in MOSFET form on the known network (cap_factor scales its C term):
    Rg in Z2 and, at T, a series source term; Rn = gamma/gm1 alone takes the capacitive term."""
    w = 2 * np.pi * f
    tr = (temp_c + 273.15) / T0
    ts, zth = input_network(f, n)
    zs = RS * ts                                          # eq. 10's ZS and Z2 of this network
    z2 = zth + n["rg"] - zs                               # up to M1's gate
    c = n["cgs"] + n["cgd"] + n["cf"]                     # Cpi1 + CBC
    rn = n["gamma"] * tr / n["gm1"]                       # gamma/gm1, channel at T
    f_net = tr * (zth.real / (RS * abs(ts) ** 2) - 1)
    f_rg = tr * n["rg"] * RS / abs(zs) ** 2               # series source term
    cap_term = cap_factor * abs(1 + z2 / zs) ** 2 * (w * c) ** 2
    return 10 * np.log10(1 + f_net + f_rg + rn * RS * (1 / abs(zs) ** 2 + cap_term))


def stage1_y_by_hand(f, n):
    """Y11 and Y21 at the bus of the known stage 1 (d1 shorted): M1 (gm, Cgs, Cgd) behind Rg,
    CF from the bus to d1."""
    w = 2 * np.pi * f
    yg, yf = 1j * w * (n["cgs"] + n["cgd"]), n["gm1"] - 1j * w * n["cgd"]
    d = 1 + n["rg"] * yg
    return yg / d + 1j * w * n["cf"], yf / d - 1j * w * n["cf"]


def lower_by_hand(f, n, temp_c=TEMP_C, cross=True):
    """The lower bound on the known network: the passive input network and M1's drain noise
    4kT gamma gm1, referred exactly (d1 shorted, i_sc = vs Ts Y21/(1 + Zth Y11)); Rg, RL1 and
    stage 2 noiseless. cross=False drops the cross term 2 Re(Zth Y11) of |1 + Zth Y11|^2."""
    t = temp_c + 273.15
    ts, zth = input_network(f, n)
    y11, y21 = stage1_y_by_hand(f, n)
    f_net = t / T0 * (zth.real / (RS * abs(ts) ** 2) - 1)
    shape = abs(1 + zth * y11) ** 2 if cross else 1 + abs(zth * y11) ** 2
    f_m1 = 4 * K * t * n["gamma"] * n["gm1"] * shape / (abs(y21 * ts) ** 2 * 4 * K * T0 * RS)
    return 10 * np.log10(1 + f_net + f_m1)


def bound_misses(figs):
    """The edges where printed bound and hand-worked bound differ by more than TOL_DB."""
    return [tag for tag, f0 in nfbound.EDGES.items()
            if abs(figs[f"nf_bound_{tag}_db"] - bound_by_hand(f0, NET)) > TOL_DB]


def test_the_known_network_is_sensitive():
    """On this network a factor of 2 in the capacitive term, or the edges swapped, moves the
    bound by ten times the tolerance or more at each edge (so the check below can see them):
    0.058 dB at 0.8 GHz, where the term is small, and 0.6 dB at 2.5 GHz."""
    for f0 in nfbound.EDGES.values():
        assert abs(bound_by_hand(f0, NET, cap_factor=2) - bound_by_hand(f0, NET)) > 10 * TOL_DB
    assert abs(bound_by_hand(0.8e9, NET) - bound_by_hand(2.5e9, NET)) > 20 * TOL_DB
    # and the shunts at lad and g1 are in it: the bare ladder's bound differs
    bare = dict(NET, c_lad=1e-30, c_g1=1e-30, rf1=1e30)
    assert abs(bound_by_hand(2.5e9, bare) - bound_by_hand(2.5e9, NET)) > 20 * TOL_DB


def test_bound_on_the_known_network(known_run):
    _, figs = known_run
    assert bound_misses(figs) == []
    assert figs["nf_bound_0g8_db"] == pytest.approx(3.7876, abs=1e-3)   # the hand value
    assert figs["nf_bound_2g5_db"] == pytest.approx(3.0725, abs=1e-3)
    for tag in nfbound.EDGES:
        assert figs[f"nf_bound_minus_noise_{tag}_db"] == pytest.approx(
            figs[f"nf_bound_{tag}_db"] - figs[f"nf_noise_{tag}_db"], abs=1e-6)
    assert figs["nf_bound_err_db"] == pytest.approx(
        max(abs(figs[f"nf_bound_minus_noise_{tag}_db"]) for tag in nfbound.EDGES), abs=1e-9)


def test_lower_bound_on_the_known_network(known_run):
    """The bench's lower bound is the hand-worked one at 0.8, 1.6 and 2.5 GHz, and lies below
    .noise over the band (RL1, Rg and stage 2 add their noise there)."""
    _, figs = known_run
    for tag, f0 in nfbound.SPOTS.items():
        assert figs[f"nf_lower_{tag}_db"] == pytest.approx(lower_by_hand(f0, NET), abs=TOL_DB)
    assert figs["nf_lower_0g8_db"] == pytest.approx(3.2254, abs=1e-3)
    assert figs["nf_lower_2g5_db"] == pytest.approx(3.2254 - 1.4678, abs=1e-3)
    # with the deselected low-band branch on d1 (its load and noise in .noise, none in the bound)
    assert figs["nf_lower_minus_noise_db"] == pytest.approx(-0.3864, abs=1e-3)
    for tag in nfbound.EDGES:
        assert figs[f"nf_lower_{tag}_db"] < figs[f"nf_noise_{tag}_db"]
    # the estimate and the lower bound are not the same figure
    assert figs["nf_bound_0g8_db"] - figs["nf_lower_0g8_db"] > 0.5


def test_lower_bound_without_its_cross_term_rises_above_noise(known_run, monkeypatch):
    """With L2 the bus sees an inductive Zth, and the cross term of |1 + Zth Y11|^2 is negative:
    a referral that drops it lifts the lower bound above .noise (by 0.047 dB on this network),
    so the row nf_lower_bound (at most 0 dB) fails on such a slip."""
    directory, _ = known_run
    for f0 in (1.6e9, 2.5e9):
        assert lower_by_hand(f0, NET, cross=False) - lower_by_hand(f0, NET) > 0.3

    def no_cross(f, sn, zth, ts, y11, y21):
        return sn * (1 + np.abs(zth * y11) ** 2) / (np.abs(y21 * ts) ** 2 * 4 * K * T0 * RS)
    monkeypatch.setattr(nfbound, "to_source", no_cross)
    out, _ = nfbound.analyse(nfbound.read_run(str(directory)))
    assert out["nf_lower_minus_noise_db"] > 0.03
    monkeypatch.undo()
    out, _ = nfbound.analyse(nfbound.read_run(str(directory)))
    assert out["nf_lower_minus_noise_db"] < 0


def test_miller_figures_on_the_known_network(known_run):
    """gd, RL1 || ro1, 1 + A, eq. 1's error at 0.1 GHz and eq. 9's R and C2 in place: the
    stand-in's M1 has no output conductance, so ro1 is open and RL1 || ro1 = RL1."""
    _, figs = known_run
    n = NET
    assert figs["gds1_ms"] == pytest.approx(0.0, abs=1e-4)
    assert figs["rd1_ohm"] == pytest.approx(n["rl1"], rel=1e-4)
    assert figs["one_plus_a"] == pytest.approx(1 + n["gm1"] * n["rl1"], rel=1e-4)
    cbc = n["cgd"] + n["cf"]
    err = miller.eq1_error(0.1e9, n["gm1"], n["rl1"], n["cl1"], n["cgs"], cbc)
    assert figs["eq1_err_0g1_pct"] == pytest.approx(err * 100, rel=1e-3)
    assert figs["eq1_err_0g1_pct"] == pytest.approx(20.43, abs=0.01)
    # in place: ZL1 = RL1 || CL1 || (Cc2 into stage 2's gate, with its Miller Cgd)
    for tag in nfbound.SPOTS:
        assert figs[f"r_eq9_{tag}_ohm"] == pytest.approx(figs[f"r_in_{tag}_ohm"], rel=0.03)
        assert figs[f"c2_eq9_{tag}_pf"] == pytest.approx(figs[f"c2_in_{tag}_pf"], rel=0.01)
    assert figs["gm1_lag_ps"] == pytest.approx(0.0, abs=1e-3)
    assert figs["c2_eq12_pf"] == pytest.approx(6.0, rel=1e-4)


def test_linear_model_on_the_known_network(known_run):
    """The stand-in is lumped, so the linear model meets .noise; its readings are the network's."""
    _, figs = known_run
    assert figs["nf_lin_err_db"] < 0.005
    n = NET
    assert figs["gm1_ms"] == pytest.approx(n["gm1"] * 1e3, rel=1e-4)
    assert figs["cpi1_ff"] == pytest.approx(n["cgs"] * 1e15, rel=1e-4)
    assert figs["cbc_ff"] == pytest.approx((n["cgd"] + n["cf"]) * 1e15, rel=1e-4)
    assert figs["cgd1_ff"] == pytest.approx(n["cgd"] * 1e15, rel=1e-3)
    assert figs["cf_ff"] == pytest.approx(n["cf"] * 1e15, rel=1e-6)
    assert figs["rl1_ohm"] == pytest.approx(n["rl1"], rel=1e-6)
    assert figs["gd_ms"] == pytest.approx(1e3 / n["rl1"], rel=1e-4)
    assert figs["cd_ff"] == pytest.approx(n["cl1"] * 1e15, rel=1e-4)
    assert figs["rg_ohm"] == n["rg"]
    for tag in nfbound.EDGES:
        assert figs[f"gamma_{tag}"] == pytest.approx(n["gamma"], rel=1e-4)
    assert figs["shunt_lad_ff"] == pytest.approx(230.0)
    assert figs["shunt_g1_ff"] == pytest.approx(50.0)
    # eq. 12's corner of this CBC: C2 = Cpi1 + CBC (1 + gm1 RL1) = 0.4 + 0.35 * 16 = 6.0 pF
    assert figs["fl_eq12_ghz"] == pytest.approx(1 / (2 * np.pi * 50 * 6.0e-12) / 1e9, rel=1e-4)


# ---- planted bugs: each must fail the known-answer check ----

@pytest.mark.parametrize("patch", ["nfbound_cap2.patch", "nfbound_edges.patch"])
def test_planted_bugs_fail(known_run, tmp_path, patch):
    directory, _ = known_run
    text = (FAULTS / patch).read_text()
    assert text.startswith("This is a deliberate test bug")
    copy = tmp_path / "tools"
    shutil.copytree(ROOT / "tools", copy, ignore=shutil.ignore_patterns("__pycache__"))
    res = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "--no-backup-if-mismatch"],
                         input=text, capture_output=True, text=True, check=False)
    assert res.returncode == 0, res.stdout + res.stderr
    assert (copy / "nfbound.py").read_text() != (ROOT / "tools" / "nfbound.py").read_text()
    rc, figs, _, err = run_tool(["--from", str(directory)], tools=copy)
    assert rc == 0, err
    assert bound_misses(figs) != []
    # the product, on the same run, passes
    rc, figs, _, err = run_tool(["--from", str(directory)])
    assert rc == 0, err
    assert bound_misses(figs) == []


# ---- the parts, by hand ----

def test_eq10_network_of_the_bare_ladder():
    """For the bare ladder Ts = ZS/RS and Zth = ZS + Z2: the mapping gives eq. 10's own ZS, Z2."""
    f = np.array([0.8e9, 1.6e9, 2.5e9])
    zs = miller.z_source(f, 7.8e-9, 1.6e-12)
    z2 = miller.z_series(f, 4.1e-9, 30e-12, 2.0)
    got_zs, got_z2 = nfbound.eq10_network(zs + z2, zs / RS)
    assert got_zs == pytest.approx(zs, rel=1e-12)
    assert got_z2 == pytest.approx(z2, rel=1e-12)
    # its passive term at T0 is the coil losses plus Rg's (tools/miller.py)
    t_l1, t_l2 = miller.coil_loss_terms(f, 7.8e-9, 1.6e-12, 4.1e-9)
    f_net = nfbound.f_network(zs + z2, zs / RS, 1.0)
    assert f_net == pytest.approx(t_l1 + t_l2 + miller.f_series_noise(2.0, zs), rel=1e-9)
    assert nfbound.f_network(zs + z2, zs / RS, 1.0, 2.0) == pytest.approx(t_l1 + t_l2, rel=1e-9)
    # a hotter network scales the term, not the source's noise
    assert nfbound.f_network(zs + z2, zs / RS, 1.2) == pytest.approx(1.2 * f_net, rel=1e-12)


def test_two_port_noise_by_hand():
    """Sv, Si and C come back from five runs built from them; a sixth form is refused."""
    f = np.array([0.8e9, 2.5e9])
    sv, si, c = np.array([1e-18, 2e-18]), np.array([3e-23, 1e-22]), np.array([2e-21 - 1e-21j,
                                                                             -1e-21 + 3e-21j])
    st = [nfbound.s_of_z(sv, si, c, nfbound.z_test(f, *r)) for r in nfbound.ZT_RUNS]
    got = nfbound.two_port_noise(f, st)
    assert got[0] == pytest.approx(sv, rel=1e-6)
    assert got[1] == pytest.approx(si, rel=1e-6)
    assert got[2] == pytest.approx(c, rel=1e-6)
    assert got[3] < 1e-9
    st[4] = st[4] * 1.01
    assert nfbound.two_port_noise(f, st)[3] > nfbound.FORM_RTOL
    # a source of 1/Y: |Y|^2 <|vn + in/Y|^2> = <|in + Y vn|^2>
    y = 0.01 - 0.02j
    assert abs(y) ** 2 * nfbound.s_of_z(sv, si, c, 1 / y) == pytest.approx(
        si + abs(y) ** 2 * sv + 2 * np.real(y * np.conj(c)), rel=1e-9)


# ---- garbled input must fail ----

def assert_fails(rc, out, err):
    assert rc != 0
    assert out == ""
    assert "error" in err


def garble_number(path):
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[1] = "1.2.3e-4"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def cut_short(path):
    text = path.read_text()
    path.write_text(text[: len(text) - 30])


def drop_row(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + lines[11:]) + "\n")


def add_key(path):
    path.write_text(path.read_text() + "gamma = 1\n")


def move_bias(path):
    lines = path.read_text().splitlines()
    fields = lines[1].split()
    fields[2] = f"{float(fields[2]) + 0.05:.12e}"
    lines[1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name, spoil", [
    ("nfb_ac1.txt", garble_number),
    ("nfb_t2.txt", cut_short),
    ("nfb_s1.txt", drop_row),
    ("noise.txt", drop_row),
    ("nfb_run.txt", add_key),
    ("nfb_op_cut.txt", move_bias),
    ("nfb_ac2.txt", lambda p: p.unlink()),
    ("nfb_t4.txt", lambda p: p.write_text(p.read_text().replace("e-", "e+", 3))),
])
def test_garbled_run_fails(known_run, tmp_path, name, spoil):
    directory, _ = known_run
    copy = tmp_path / "run"
    shutil.copytree(directory, copy)
    spoil(copy / name)
    rc, _, out, err = run_tool(["--from", str(copy)])
    assert_fails(rc, out, err)


def spoiled(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("what, old, new", [
    ("top", "Xs1 g1 g1m d1 vdd vss stage1", "Xs1 g1 g1m d1 vdd vss stage1x"),  # no stage1
    ("top", "Xs1 g1 g1m d1 vdd vss stage1", "Xs1 g1m d1 vdd vss stage1"),     # the old ports
    ("top", "RgM1 g1 g1m 2", "RgM1 g1 g1x 2"),                             # no RgM1 at the gate
    ("top", "RgM1 g1 g1m 2", "RgM1 g1 g1m two"),                           # garbled value
    ("top", "Lpk vdd pk 3n", "Lpk vdd pk 3n\nCx g1m vss 1f"),              # more on the gate
    ("cells", ".subckt stage1 g1 g1m d1 vdd vss", ".subckt stage1 g1 d1 vdd vss"),  # old ports
    ("cells", "XM1 d1 g1m vss vss lin_nfet", "XM1 d1 d1 vss vss lin_nfet"),  # no M1 on g1m
    ("cells", "RL1 vdd d1 250", "RL1 vdd d1 {rl1x}"),                     # ngspice refuses it
    ("top", "iref band vdd vss", "iref pd vdd vss"),                      # a port it cannot end
    ("top", "Xlb ladb g1b g1bm vf1b d1 vss branch_lb", "Xlb ladb g1b g1m vf1b d1 vss branch_lb"),
    ("deck", "noise v(p2) Vs lin 171 800meg 2.5g", "noise v(p2) Vs dec 10 800meg 2.5g"),
    ("deck", "noise v(p2) Vs lin 171 800meg 2.5g", "noise v(p2) Vs lin 171 900meg 2.5g"),
    ("deck", "RL p2 0 50 noisy=0", "RL p2 0 50 noisy=0\n.param band=1"),     # the low band
    ("deck", ".include $ROOT/blocks/blolad.sp", "* no top"),
])
def test_garbled_netlist_fails(tmp_path, what, old, new):
    files = {"top": CASES / "nfbound_top.sp", "cells": CASES / "nfbound_cells.sp",
             "deck": ROOT / "benches" / "noise.sp"}
    path = spoiled(tmp_path, files[what], old, new)
    env = bench_env(tmp_path)
    args = ["--top", str(files["top"]), "--deck", str(files["deck"])]
    if what == "cells":
        env["SIGNOFF_NETLIST"] = str(path)
    else:
        args[1 if what == "top" else 3] = str(path)
    rc, _, out, err = run_tool(args, env)
    assert_fails(rc, out, err)


def test_missing_environment_fails(tmp_path):
    env = bench_env(tmp_path)
    del env["SIGNOFF_NETLIST"]
    rc, _, out, err = run_tool(["--top", "tests/cases/nfbound_top.sp"], env)
    assert_fails(rc, out, err)
    rc, _, out, err = run_tool(["--from"])
    assert_fails(rc, out, err)
