"""Tests of tools/miller.py: the Miller input of stage 1 (eqs. 1, 2, 8, 9) and the noise-figure
bound (eqs. 10-14) of "Design Trade-offs and Limitations of a LC-Ladder and Capacitive Feedback
LNA", against ngspice AC and .noise of the linear networks in tests/cases/miller_*.sp, against
hand-worked answers, and with missing or garbled input.

The equations and derivations that tools/miller.py implements and these tests hold:

Equations of "Design Trade-offs and Limitations of a LC-Ladder and Capacitive Feedback LNA":
eqs. (1) and (2) of section 3.1, (7)-(9) of section 4, (10)-(13) of section 5.1 and (14) of
section 5.2, written for the nfet_01v8 first stage of Blolad. Symbols follow the paper:
gm1, RL1, CL1 (everything at d1), Cpi1 (Cgs1), CBC = Cgd1 + CF, stage 2's Rpi2, Cpi2, Cmu2, gm2
and its inductive load L3. One function per equation; all take frequency f in Hz (scalar or
numpy array) and return complex impedances in ohm or admittances in S.

Input impedance
---------------
eq. (1)  ZM = RL1/(1 + gm1 RL1) (1 + CL1/CBC) + 1/(jw (Cpi1 + CBC (1 + gm1 RL1)))
         needs w RL1 CL1 << 1 + gm1 RL1 (design review R3: false inside 0.8-2.5 GHz).
eq. (2)  ZM = RL1/(1 + jw RL1 CL1 + gm1 RL1)
              + 1/(jw (Cpi1 + CBC (1 + gm1 RL1/(1 + jw RL1 CL1))))
eq. (8)  YIN,2 = 1/Rpi2 + jw (Cpi2 + Cmu2) - w^2 gm2 L3 Cmu2
         ZL1 = RL1 || ro1 || 1/(jw CL1) || ZIN,2   (ro1: M1's output resistance; the gain is
         A = gm1 (RL1 || ro1), and eqs. 1, 2, 12-14 take RL1 || ro1 for RL1)
eq. (9)  ZT,IN = (ZL1 + 1/(jw CBC)) / (1 + gm1 ZL1)

Derived here (nodal analysis of gm1, CBC gate-drain, ZL1 at the drain): eq. (9) is exactly the
impedance of the CBC branch, the Miller impedance; the gate's own Cpi1 is in parallel with it, so
the input of stage 1 is Zin = ZT,IN || 1/(jw Cpi1) (zin_stage1). Eq. (1) instead puts Cpi1 in
series with R. At low frequency the exact R is

    R(w -> 0) = RL1/(1 + A) (1 + (CL1/CBC) A/(1 + A)) (CBC (1 + A) / C2)^2,
    A = gm1 RL1,  C2 = Cpi1 + CBC (1 + A),

so eq. (1) overstates R by (C2 / CBC (1 + A))^2 and by the A/(1 + A) on CL1/CBC even where its
condition holds, and further as w RL1 CL1 grows. With Cpi1 = 0 eq. (2) equals eq. (9) with
ZL1 = RL1 || 1/(jw CL1) identically. R and C2 are read as Zin = R + 1/(jw C2) (series_rc).

The ladder: shunt L1 || C1 at the 50-ohm port, series L2, then the coupling cap Cc1 in series with
stage 1. Each coil is an inductance with the specification's fixed series resistance
R = 2 pi 1.6 GHz L / 10 (Q = 10 at 1.6 GHz, 5 at 0.8 GHz).

Noise figure
------------
ZS = RS || (R_L1 + jw L1) || 1/(jw C1) is the source's Thevenin impedance at the port node, and
Z2 = R_L2 + jw L2 + 1/(jw Cc1) + Rg the series branch from there to the gate, so the gate sees
Zth = ZS + Z2 and the source EMF reaches it as vs ZS/RS.

eq. (10)  F = 1 + (1/|ZS|^2 + |1 + Z2/ZS|^2 |w C|^2) RS^2 v^2/vRS^2
eq. (11)  RS^2 v^2/vRS^2 = (rb + VT/(2 IC)) RS  ->  for a MOSFET  (Rg + gamma/gm1) RS
eq. (12)  CBC = 1/(wl RS (1 + gm1 RL1))
eq. (13)  wl = [RS (1 + gm1 RL1)/w sqrt(((Fmax - 1)/(Rn RS) - 1/|ZS|^2) / |1 + Z2/ZS|^2)]^-1
          at w = wu
eq. (14)  wl,max = 1/(RS (Cpi1 + Cmu1 (1 + gm1 RL1)))

The text of eq. (13) is garbled; it is derived here: set F = Fmax at w = wu in eq. (10) and solve
for the largest capacitance C_max = sqrt(((Fmax - 1)/(Rn RS) - 1/|ZS|^2) / |1 + Z2/ZS|^2) / wu;
eq. (12) turns CBC <= C_max into wl >= 1/(RS (1 + gm1 RL1) C_max), which is the printed form.
Eq. (12) is C2 = CBC (1 + gm1 RL1) = 1/(wl RS), the same relation as eq. (14) without Cpi1.

Derived here for a MOSFET (nodal analysis, drain noise current i_d with the gate fed from Zth):
the source-referred noise EMF is

    v_eq = (i_d/gm1) (1 + jw (Cpi1 + CBC) Zth) gm1/(gm1 - jw CBC),

whatever ZL1 is. With i_d^2 = 4kT gamma gm1 (channel) and 4kT/RL1 (the load) this gives

    F - 1 = Rn RS |1/ZS + jw Cin (1 + Z2/ZS)|^2 |gm1/(gm1 - jw CBC)|^2,
            Rn = gamma/gm1 + 1/(gm1^2 RL1),  Cin = Cpi1 + CBC,

and a series resistor r at the gate (Rg, R_L2) gives r RS/|ZS|^2, the shunt coil L1 gives RS/Rp,
Rp = (R_L1^2 + w^2 L1^2)/R_L1 (nf_linear). Eq. (10) is this with three terms left out:
  - the cross term 2 Re{conj(1/ZS) jw C (1 + Z2/ZS)} = -2 w C Im(Zth)/|ZS|^2 (f_cross_eq10);
  - Cpi1 from the capacitance (eq. (10) has CBC alone);
  - the factor |gm1/(gm1 - jw CBC)|^2;
and with RL1's noise left out. Eq. (11) lumps Rg into Rn and so gives it the channel's
capacitive term; nf_bound instead takes Rn = gamma/gm1 and Rg as a series source term
r RS/|ZS|^2 (Rg stays in Z2).
So eq. (10) holds where the gate sees a nearly real Zth, Cpi1 << CBC and w CBC << gm1. With
L2 in the series branch Zth is inductive and the cross term is negative: eq. (10) then lies above
the true figure, an upper bound. For a MOSFET the channel noise's input current flows through the
whole gate capacitance, so nf_bound uses eq. (10) with C = Cpi1 + CBC, and eqs. (12) and (13) take
Cpi1 into C2 = Cpi1 + CBC (1 + gm1 RL1) (cpi1 argument; 0 gives the printed equations). Every
term is already referred to the source EMF through the lossy ladder: none is multiplied by the
ladder's own noise factor again.

CLI
---
    python3 tools/miller.py --gm1 60m --rl1 250 --cl1 1.3p --cpi1 0.45p --cbc 0.35p [...]
    python3 tools/miller.py --file FILE [--key value ...]

FILE holds "key = value" lines ('#' starts a comment). Values are numbers with an optional SPICE
scale suffix (f p n u m k meg g t). Keys (SI units):
    required  gm1 rl1 cl1 cpi1 cbc
    optional  gamma (1.0)  rg (2 ohm)  l1 (7.8n)  c1 (1.6p)  l2 (4.1n)  cc1 (30p)  rs (50)
              nf_max_db (5, the specification's row, for eq. (13))  fu (2.5g)
              cmu1 (Cgd1 alone, for eq. (14))  ro1 (inf: M1's output resistance, in ZL1)
              rpi2 (inf) with cpi2 cmu2 gm2 l3 (all four or none: stage 2's eq.-(8) admittance
              in ZL1; without them Zin2 is open and CL1 must hold stage 2's input capacitance)
Prints "name = number" lines: R (ohm) and C2 (pF) of eq. (1) and eq. (9) (with Cpi1 in parallel)
and S11 (dB) through the ladder at 0.8, 1.6 and 2.5 GHz; at each band edge the noise-factor terms
of the L1 and L2 losses, of Rg and of eq. (10), the estimate nf_bound (dB) and nf_linear (dB, the exact
linear model: channel, RL1, Rg and coil noise, stage 2 and the gate feed left out); then CBC from
eq. (12) in its MOSFET form at 0.8 GHz, the least lower corner of eq. (13) with the coil losses
at fu taken off nf_max_db (inf when no CBC meets it) and, given cmu1, eq. (14). A missing,
unknown, repeated or garbled input, a non-finite or out-of-range value, or a non-finite result is
an error on stderr with a non-zero exit, and nothing is printed.
"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import miller  # noqa: E402

CASES = ROOT / "tests" / "cases"
NGSPICE = shutil.which("ngspice")
TWO_PI = 2 * np.pi

# The design point of the hand-back example, and stage 2 for eq. 8 (unequal, non-round values).
STAGE1 = dict(gm1=60e-3, rl1=250.0, cl1=1.3e-12, cpi1=0.45e-12, cbc=0.35e-12)
STAGE2 = dict(rpi2=25e3, cpi2=0.3e-12, cmu2=0.05e-12, gm2=55e-3, l3=3e-9)
# Review finding R3: RL1 = 120 ohm, CL1 = 1 pF, gm1 = 60 mS, with CBC = Cgd1 + CF = 0.55 pF.
R3 = dict(gm1=60e-3, rl1=120.0, cl1=1e-12, cpi1=0.45e-12, cbc=0.55e-12)
LADDER = dict(l1=7.8e-9, c1=1.6e-12, l2=4.1e-9, cc1=30e-12)


# ---- running ngspice ----

def spice_params(params):
    return " ".join(f"{k}={v:.12g}" for k, v in params.items())


def run_ngspice(tmp_path, lines):
    """Run a deck with ngspice -b in tmp_path; fail on any error."""
    assert NGSPICE, "ngspice is not on PATH"
    (tmp_path / "deck.sp").write_text("\n".join(lines) + "\n")
    res = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300, check=False)
    log = res.stdout + res.stderr
    assert res.returncode == 0, log
    assert "error" not in log.lower(), log
    return log


CONTROL = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]


def ngspice_zin(tmp_path, case, subckt, params, n=26, start=0.5e9, stop=3e9):
    """Zin of port 1 of subckt (ports: p, [d1,] vss), driven by 1 V AC: (f, V/I)."""
    ports = "p 0" if subckt.startswith("miller_stage1") or subckt == "miller_rc" else "p d1 0"
    lines = [f"* input impedance of {subckt}", f".include {CASES / case}",
             "Vin p 0 dc 0 ac 1", f"X1 {ports} {subckt} {spice_params(params)}",
             ".control", *CONTROL, f"ac lin {n} {start:.12g} {stop:.12g}",
             "wrdata zin.txt i(vin)", ".endc", ".end"]
    run_ngspice(tmp_path, lines)
    data = np.loadtxt(tmp_path / "zin.txt", skiprows=1)
    assert data.shape == (n, 3)
    f, cur = data[:, 0], data[:, 1] + 1j * data[:, 2]
    return f, 1.0 / (-cur)      # ngspice's i(vin) runs from + through the source: out of port p


def ngspice_noise(tmp_path, subckt, params, resistors, n=26, start=0.5e9, stop=3e9):
    """Each resistor's share of the output noise power at d1 over the source's: (f, {name: F-1}),
    and the total noise factor under 'total'. The source Rs is 50 ohm; every resistor sits at the
    circuit temperature, so the ratios are noise-factor terms whatever that temperature is."""
    vecs = ["onoise_spectrum", "onoise_rs"] + [f"onoise_r.x1.{r}" for r in resistors]
    lines = [f"* noise of {subckt}", f".include {CASES / 'miller_noise.sp'}",
             "Vs es 0 dc 0 ac 1", "Rs es p 50", f"X1 p d1 0 {subckt} {spice_params(params)}",
             ".control", *CONTROL, "option sparse",
             f"noise v(d1) Vs lin {n} {start:.12g} {stop:.12g} 1", "setplot noise1",
             "wrdata noise.txt " + " ".join(vecs), ".endc", ".end"]
    run_ngspice(tmp_path, lines)
    text = (tmp_path / "noise.txt").read_text().splitlines()
    assert text[0].split() == ["frequency"] + vecs
    data = np.loadtxt(tmp_path / "noise.txt", skiprows=1)
    assert data.shape == (n, len(vecs) + 1)
    src = data[:, 2] ** 2
    terms = {r: data[:, 3 + i] ** 2 / src for i, r in enumerate(resistors)}
    terms["total"] = data[:, 1] ** 2 / src
    return data[:, 0], terms


def rel_err(got, want):
    return np.max(np.abs(got - want) / np.abs(want))


def stage1_zin(f, p, zin2=np.inf):
    return miller.zin_stage1(f, p["gm1"], miller.zl1(f, p["rl1"], p["cl1"], zin2), p["cbc"],
                             p["cpi1"])


# ---- (a) eq. 9 against ngspice AC of the linear small-signal network ----

def test_eq9_with_stage2_against_ngspice(tmp_path):
    """Eq. 9 with ZL1 = RL1 || CL1 || ZIN,2 (eq. 8), Cpi1 in parallel, over 0.5-3 GHz."""
    params = {**STAGE1, **STAGE2}
    f, z_spice = ngspice_zin(tmp_path, "miller_stage1.sp", "miller_stage1", params)
    zin2 = 1.0 / miller.yin2(f, STAGE2["rpi2"], STAGE2["cpi2"], STAGE2["cmu2"], STAGE2["gm2"],
                             STAGE2["l3"])
    assert rel_err(stage1_zin(f, STAGE1, zin2), z_spice) < 1e-3
    # the check sees each part: stage 2 left out, or eq. 8's Miller term left out, or Cpi1 left
    # out, each misses by far more than the tolerance
    assert rel_err(stage1_zin(f, STAGE1), z_spice) > 0.03
    no_miller = 1.0 / miller.yin2(f, STAGE2["rpi2"], STAGE2["cpi2"], STAGE2["cmu2"],
                                  STAGE2["gm2"], 0.0)
    assert rel_err(stage1_zin(f, STAGE1, no_miller), z_spice) > 0.01
    zl = miller.zl1(f, STAGE1["rl1"], STAGE1["cl1"], zin2)
    assert rel_err(miller.zin_eq9(f, STAGE1["gm1"], zl, STAGE1["cbc"]), z_spice) > 0.1


def test_eq9_alone_is_the_miller_branch(tmp_path):
    """With Cpi1 = 0 the network's input is eq. 9 itself, and eq. 2 equals it exactly."""
    params = {**STAGE1, **STAGE2, "cpi1": 0.0}
    f, z_spice = ngspice_zin(tmp_path, "miller_stage1.sp", "miller_stage1", params)
    zin2 = 1.0 / miller.yin2(f, STAGE2["rpi2"], STAGE2["cpi2"], STAGE2["cmu2"], STAGE2["gm2"],
                             STAGE2["l3"])
    zl = miller.zl1(f, STAGE1["rl1"], STAGE1["cl1"], zin2)
    assert rel_err(miller.zin_eq9(f, STAGE1["gm1"], zl, STAGE1["cbc"]), z_spice) < 1e-3


@pytest.mark.parametrize("cpi1", [0.0, R3["cpi1"]])
def test_eq2_against_ngspice(tmp_path, cpi1):
    """Eq. 2 is exact for RL1 || CL1 when Cpi1 = 0; it puts Cpi1 in the wrong place otherwise."""
    params = {**R3, "cpi1": cpi1}
    f, z_spice = ngspice_zin(tmp_path, "miller_stage1.sp", "miller_rc", params)
    assert rel_err(stage1_zin(f, params), z_spice) < 1e-3
    z2 = miller.zin_eq2(f, **params)
    if cpi1 == 0.0:
        assert rel_err(z2, z_spice) < 1e-3
    else:
        assert rel_err(z2, z_spice) > 0.1


def test_eq1_misses_r_at_the_top_edge(tmp_path):
    """Review finding R3: at 2.5 GHz w RL1 CL1 = 1.88 is not << 1 + gm1 RL1 = 8.2, and eq. 1's R
    is off by more than 20 % (its R is the same at every frequency; the network's falls)."""
    f, z_spice = ngspice_zin(tmp_path, "miller_stage1.sp", "miller_rc", R3, n=6, start=0.5e9,
                             stop=3e9)
    assert f[0] == pytest.approx(0.5e9) and f[4] == pytest.approx(2.5e9)
    w = TWO_PI * 2.5e9
    assert w * R3["rl1"] * R3["cl1"] == pytest.approx(1.885, rel=1e-3)
    assert 1 + R3["gm1"] * R3["rl1"] == pytest.approx(8.2)
    r_spice, c_spice = miller.series_rc(f, z_spice)
    r_eq1, c_eq1 = miller.series_rc(f, miller.zin_eq1(f, **R3))
    r_eq9, c_eq9 = miller.series_rc(f, stage1_zin(f, R3))
    assert abs(r_eq1[4] / r_spice[4] - 1) > 0.20
    assert r_eq1[4] / r_spice[4] == pytest.approx(1.61, abs=0.01)
    # eq. 1's miss grows with frequency; eq. 9 tracks the network at every point
    miss = r_eq1 / r_spice - 1
    assert np.all(np.diff(miss) > 0)
    assert np.max(np.abs(r_eq9 / r_spice - 1)) < 1e-3
    assert np.max(np.abs(c_eq9 / c_spice - 1)) < 1e-3
    # C2 falls with frequency too (eq. 2's remark); eq. 1 holds it fixed
    assert c_spice[4] < 0.6 * c_eq1[4]


RO1 = dict(gm1=62e-3, rl1=178.0, ro1=270.0, cl1=0.81e-12, cpi1=0.44e-12, cbc=0.33e-12)


def test_eq9_with_ro1_against_ngspice(tmp_path):
    """ZL1 = RL1 || ro1 || 1/(jw CL1): eq. 9 with ro1 meets the network; without it, it misses.
    With ro1 the gain A = gm1 (RL1 || ro1) is 6.6 against 11 for RL1 alone, and eq. 1 reads R
    more than 50 % high at 0.1 GHz (the design's figure at tt is 52 %)."""
    p = RO1
    f, z_spice = ngspice_zin(tmp_path, "miller_ro1.sp", "miller_stage1_ro", p)
    zl = miller.zl1(f, p["rl1"], p["cl1"], ro1=p["ro1"])
    z9 = miller.zin_stage1(f, p["gm1"], zl, p["cbc"], p["cpi1"])
    assert rel_err(z9, z_spice) < 1e-3
    no_ro = miller.zin_stage1(f, p["gm1"], miller.zl1(f, p["rl1"], p["cl1"]), p["cbc"], p["cpi1"])
    assert rel_err(no_ro, z_spice) > 0.1
    rd = miller.r_drain(p["rl1"], p["ro1"])
    assert rd == pytest.approx(178 * 270 / 448, rel=1e-12)
    assert 1 + p["gm1"] * rd == pytest.approx(7.65, abs=0.01)
    # eq. 1 and eq. 2 take RL1 || ro1 for RL1
    z1 = miller.zin_eq1(f, p["gm1"], p["rl1"], p["cl1"], p["cpi1"], p["cbc"], p["ro1"])
    assert z1 == pytest.approx(miller.zin_eq1(f, p["gm1"], rd, p["cl1"], p["cpi1"], p["cbc"]))
    err = miller.eq1_error(0.1e9, p["gm1"], p["rl1"], p["cl1"], p["cpi1"], p["cbc"], p["ro1"])
    assert err == pytest.approx(0.5205, abs=1e-3)
    assert miller.eq1_error(0.1e9, p["gm1"], p["rl1"], p["cl1"], p["cpi1"], p["cbc"]) < 0.35
    # eq. 12's corner with the same A
    assert miller.fl_eq12(p["gm1"], rd, p["cpi1"], p["cbc"]) == pytest.approx(
        1 / (TWO_PI * 50 * (p["cpi1"] + p["cbc"] * (1 + p["gm1"] * rd))), rel=1e-12)


def test_ladder_input_against_ngspice(tmp_path):
    """Port impedance through shunt L1 || C1, series L2, Cc1 and Rg into stage 1."""
    params = {**LADDER, "rg": 2.0, **STAGE1, "gamma": 1.0}
    f, z_spice = ngspice_zin(tmp_path, "miller_noise.sp", "miller_lna", params)
    z_port = miller.ladder_zin(f, stage1_zin(f, STAGE1), rg=2.0, **LADDER)
    assert rel_err(z_port, z_spice) < 1e-3
    s_spice = miller.s11(z_spice)
    assert np.max(np.abs(miller.s11(z_port) - s_spice)) < 1e-4
    # the coils' loss is in: lossless coils miss
    lossless = miller.parallel(1j * TWO_PI * f * LADDER["l1"], miller.z_cap(f, LADDER["c1"]))
    lossless = miller.parallel(lossless, 1j * TWO_PI * f * LADDER["l2"]
                               + miller.z_cap(f, LADDER["cc1"]) + 2.0 + stage1_zin(f, STAGE1))
    assert rel_err(lossless, z_spice) > 0.02


# ---- (b) known answers ----

def test_eq9_low_frequency_limit():
    """w -> 0: Zin -> R0 + 1/(jw (Cpi1 + CBC (1 + A))), A = gm1 RL1, with (hand-derived)
    R0 = RL1/(1 + A) (1 + (CL1/CBC) A/(1 + A)) (CBC (1 + A)/C2)^2."""
    p = STAGE1
    a = p["gm1"] * p["rl1"]                       # 15
    c2 = p["cpi1"] + p["cbc"] * (1 + a)           # 6.05 pF
    assert c2 == pytest.approx(6.05e-12)
    f = 1e5
    r, c = miller.series_rc(f, stage1_zin(f, p))
    assert c == pytest.approx(c2, rel=1e-6)
    r0 = (p["rl1"] / (1 + a) * (1 + p["cl1"] / p["cbc"] * a / (1 + a))
          * (p["cbc"] * (1 + a) / c2) ** 2)
    assert r0 == pytest.approx(60.003, abs=0.001)
    assert r == pytest.approx(r0, rel=1e-6)
    # eq. 1 at the same point: the same C2, but R = RL1/(1 + A)(1 + CL1/CBC) = 73.66 ohm
    r1, c1 = miller.series_rc(f, miller.zin_eq1(f, **p))
    assert c1 == pytest.approx(c2, rel=1e-12)
    assert r1 == pytest.approx(250 / 16 * (1 + 1.3 / 0.35), rel=1e-12)
    assert r1 == pytest.approx(73.66, abs=0.01)


def test_equations_by_hand():
    f = 1e9
    w = TWO_PI * f
    cbc = 1 / (w * 100)                          # 1/(jw CBC) = -100j ohm
    # eq. 9 with a real ZL1 = 100 ohm, gm1 = 50 mS: (100 - 100j)/(1 + 5)
    assert miller.zin_eq9(f, 50e-3, 100.0, cbc) == pytest.approx((100 - 100j) / 6, rel=1e-12)
    # ZL1 = 100 ohm || -100j ohm = 50 - 50j; || ZIN,2 = 100 ohm gives 40 - 20j
    assert miller.zl1(f, 100.0, cbc) == pytest.approx(50 - 50j, rel=1e-12)
    assert miller.zl1(f, 100.0, cbc, 100.0) == pytest.approx(40 - 20j, rel=1e-12)
    # eq. 8: 1/10k + jw 0.2p - w^2 * 50m * 2n * 0.05p: the Miller term, -0.197 mS, outweighs
    # 1/Rpi2 = 0.1 mS and leaves a negative conductance
    y = miller.yin2(f, 10e3, 0.15e-12, 0.05e-12, 50e-3, 2e-9)
    assert y.real == pytest.approx(1e-4 - w ** 2 * 5e-24, rel=1e-12)
    assert y.real == pytest.approx(-9.739e-5, rel=1e-3)
    assert y.imag == pytest.approx(w * 0.2e-12, rel=1e-12)
    # eq. 8 is Cmu2's Miller current with v(d2) = -jw gm2 L3 v(g2)
    miller_term = 1j * w * 0.05e-12 * (1 + 1j * w * 50e-3 * 2e-9)
    assert y == pytest.approx(1e-4 + 1j * w * 0.15e-12 + miller_term, rel=1e-12)
    # with Cpi1 = 0 eq. 2 equals eq. 9 (ZL1 = RL1 || CL1) at any frequency
    p = dict(R3, cpi1=0.0)
    for fx in (1e6, 2.5e9):
        z9 = miller.zin_eq9(fx, p["gm1"], miller.zl1(fx, p["rl1"], p["cl1"]), p["cbc"])
        assert miller.zin_eq2(fx, **p) == pytest.approx(z9, rel=1e-12)
    # series R and C2 of 30 - 50j at 1 GHz: C2 = 1/(w 50) = 3.183 pF
    r, c = miller.series_rc(f, 30 - 50j)
    assert (r, c * 1e12) == pytest.approx((30.0, 3.1831), rel=1e-4)


def test_coils_and_s11_by_hand():
    # R = 2 pi 1.6 GHz L / 10: 7.841 ohm for 7.8 nH; Q = 10 at 1.6 GHz, 5 at 0.8 GHz
    assert miller.coil_r(7.8e-9) == pytest.approx(7.8414, rel=1e-4)
    z = miller.z_coil(np.array([0.8e9, 1.6e9]), 7.8e-9)
    assert z.imag / z.real == pytest.approx([5.0, 10.0], rel=1e-12)
    assert miller.s11(50.0) == 0
    assert miller.s11(150.0) == pytest.approx(0.5)
    assert miller.s11(50 / 3) == pytest.approx(-0.5)
    assert miller.db20(miller.s11(150.0)) == pytest.approx(-6.0206, abs=1e-4)


def test_noise_by_hand():
    # pure resistor: Rn = 25 ohm seen from a real RS = 50 ohm, no capacitance: F = 1 + R/RS
    assert miller.nf_eq10(1e9, 50.0, 0.0, 0.0, 25.0) == pytest.approx(1.5, rel=1e-12)
    assert miller.db10(miller.nf_eq10(1e9, 50.0, 0.0, 0.0, 25.0)) == pytest.approx(1.7609, abs=1e-4)
    assert miller.f_series_noise(25.0, 50.0) == pytest.approx(0.5, rel=1e-12)
    assert miller.f_drain_noise(1e9, 50.0, 0.0, 60e-3, 0.0, 0.0, 25.0) == pytest.approx(0.5)
    # eq. 10's capacitive term: w C |ZS| = 1 doubles the noise term (and a sign of Z2 matters)
    f = 1e9
    c = 1 / (TWO_PI * f * 50)
    assert miller.nf_eq10(f, 50.0, 0.0, c, 25.0) == pytest.approx(2.0, rel=1e-12)
    assert miller.nf_eq10(f, 50.0, 50.0, c, 25.0) == pytest.approx(1 + 0.5 * 5, rel=1e-12)
    # eq. 11 for a MOSFET: Rg + gamma/gm1
    assert miller.rn_eq11(60e-3, 1.0, 2.0) == pytest.approx(2 + 1 / 60e-3)
    # the shunt coil at 0.8 GHz: Rp = (7.841^2 + 39.21^2)/7.841 = 203.9 ohm, RS/Rp = 0.2452
    assert miller.f_shunt_coil(0.8e9, 7.8e-9) == pytest.approx(0.24525, rel=1e-4)
    # the cross term eq. 10 drops: -2 w C Im(Zth) Rn RS/|ZS|^2; zero for a real Zth
    assert miller.f_cross_eq10(f, 50.0, 10.0, c, 25.0) == pytest.approx(0.0, abs=1e-15)
    assert miller.f_cross_eq10(f, 50.0, 50j, c, 25.0) == pytest.approx(-2 * 1.0 * 25 / 50)


def test_eq12_to_eq14_by_hand():
    # eq. 14 with the paper's own example (section 5.2): Cpi1 = 25 fF, Cmu1 = 20 fF, 10 dB of
    # gain (gm1 RL1 = 10^(10/20)), 50 ohm: about 30 GHz, 29.42 GHz exactly
    a = 10 ** 0.5
    fl = miller.fl_max_eq14(25e-15, 20e-15, a / 100, 100.0)
    assert fl == pytest.approx(29.42e9, rel=1e-3)
    # eq. 12 inverts eq. 14's relation: at that corner, CBC = Cmu1
    assert miller.cbc_eq12(fl, a / 100, 100.0, cpi1=25e-15) == pytest.approx(20e-15, rel=1e-12)
    # printed eq. 12: C2 = CBC (1 + gm1 RL1) = 1/(wl RS); 0.8 GHz, gain 16: 0.2487 pF
    assert miller.cbc_eq12(0.8e9, 60e-3, 250.0) == pytest.approx(1 / (TWO_PI * 0.8e9 * 50 * 16))
    # eq. 13 undoes eq. 10 + eq. 12: the noise factor that a CBC gives at fu returns its corner
    fu = 2.5e9
    zs = miller.z_source(fu, 7.8e-9, 1.6e-12)
    z2 = miller.z_series(fu, 4.1e-9, 30e-12, 2.0)
    rn = miller.rn_eq11(60e-3, 1.0, 2.0)
    for cbc in (0.2e-12, 0.35e-12):
        f_at = miller.nf_eq10(fu, zs, z2, cbc, rn)
        fl = miller.fl_min_eq13(fu, f_at, zs, z2, rn, 60e-3, 250.0)
        assert fl == pytest.approx(1 / (TWO_PI * 50 * 16 * cbc), rel=1e-9)
        # the MOSFET form: C = Cpi1 + CBC in eq. 10, C2 = Cpi1 + CBC (1 + A)
        f_at = miller.nf_eq10(fu, zs, z2, 0.45e-12 + cbc, rn)
        fl = miller.fl_min_eq13(fu, f_at, zs, z2, rn, 60e-3, 250.0, cpi1=0.45e-12)
        assert fl == pytest.approx(1 / (TWO_PI * 50 * (0.45e-12 + 16 * cbc)), rel=1e-9)
    # a tighter noise figure needs a higher corner; one that even CBC = 0 misses has none
    # (with no capacitance eq. 10 gives F = 1 + Rn RS/|ZS|^2 = 1.663 at 2.5 GHz)
    assert miller.nf_eq10(fu, zs, z2, 0.0, rn) == pytest.approx(1.663, abs=1e-3)
    f1 = miller.fl_min_eq13(fu, 2.0, zs, z2, rn, 60e-3, 250.0)
    f2 = miller.fl_min_eq13(fu, 1.8, zs, z2, rn, 60e-3, 250.0)
    assert np.isfinite(f1) and f2 > f1
    assert miller.fl_min_eq13(fu, 1.6, zs, z2, rn, 60e-3, 250.0) == np.inf
    assert miller.fl_min_eq13(fu, 2.0, zs, z2, rn, 60e-3, 250.0, cpi1=5e-12) == np.inf


# ---- (c) the noise figure against ngspice .noise ----

NOISY = ["rl1c", "rl2c", "rg", "rx", "rl1"]


def test_noise_terms_against_ngspice(tmp_path):
    """Each term of nf_linear against its resistor's share in ngspice, ladder included."""
    params = {**LADDER, "rg": 2.0, **STAGE1, "gamma": 1.0}
    f, spice = ngspice_noise(tmp_path, "miller_lna", params, NOISY)
    total, terms = miller.nf_linear(f, STAGE1["gm1"], STAGE1["rl1"], STAGE1["cpi1"],
                                    STAGE1["cbc"], 1.0, 2.0, **LADDER)
    for mine, theirs in (("l1", "rl1c"), ("l2", "rl2c"), ("rg", "rg"), ("channel", "rx"),
                         ("rl1", "rl1")):
        assert rel_err(terms[mine], spice[theirs]) < 1e-4, mine
    assert np.max(np.abs(miller.db10(total) - miller.db10(spice["total"]))) < 1e-3


@pytest.mark.parametrize("cpi1", [0.0, 0.45e-12])
def test_eq10_holds_for_a_real_source(tmp_path, cpi1):
    """Where eq. 10 holds: the gate fed from a real source (Zth = RS + Rg, no cross term),
    w CBC << gm1 (0.11 at 3 GHz), and C the capacitance the channel noise sees, Cpi1 + CBC.
    Agreement within 0.2 dB over 0.5-3 GHz; the printed C = CBC alone misses once Cpi1 is
    not << CBC."""
    params = {"rg": 2.0, **STAGE1, "cpi1": cpi1, "gamma": 1.0}
    f, spice = ngspice_noise(tmp_path, "miller_gate_r", params, ["rg", "rx", "rl1"])
    nf_spice = miller.db10(1 + spice["rg"] + spice["rx"])        # eq. 10 leaves RL1 out
    rn = miller.rn_eq11(STAGE1["gm1"], 1.0, 2.0)
    zs = 50.0 + 0 * f
    nf_mos = miller.db10(miller.nf_eq10(f, zs, 2.0, cpi1 + STAGE1["cbc"], rn))
    assert np.max(np.abs(nf_mos - nf_spice)) < 0.2
    nf_printed = miller.db10(miller.nf_eq10(f, zs, 2.0, STAGE1["cbc"], rn))
    if cpi1 == 0.0:
        assert np.max(np.abs(nf_printed - nf_spice)) < 0.2
    else:
        assert nf_spice[-1] - nf_printed[-1] > 0.3


def test_eq10_with_the_ladder(tmp_path):
    """Where eq. 10 holds with the ladder: the cross term it drops, -2 w C Im(Zth) Rn RS/|ZS|^2,
    follows the sign of Im(Zth). Below 0.3 GHz Cc1 makes Zth capacitive and eq. 10 reads low;
    near 0.3 GHz Zth is real and eq. 10 is exact; from there up L2 makes it inductive and eq. 10
    reads high. It holds within 0.2 dB where the cross term is under 4 % of F (0.2-0.4 GHz
    here), and misses by more where it passes 6 %, which is every point of the band: there
    Zth is inductive throughout, so eq. 10 is a bound, > 1 dB high at 2.5 GHz. The CLI's bound
    (coil losses plus eq. 10 in its MOSFET form) stays above the whole linear figure, RL1
    included, at every point of the band."""
    params = {**LADDER, "rg": 2.0, **STAGE1, "gamma": 1.0}
    f, spice = ngspice_noise(tmp_path, "miller_lna", params, NOISY, n=30, start=0.1e9)
    assert f[[0, 2, 7, 24]] == pytest.approx([0.1e9, 0.3e9, 0.8e9, 2.5e9])
    p = STAGE1
    zs = miller.z_source(f, LADDER["l1"], LADDER["c1"])
    z2 = miller.z_series(f, LADDER["l2"], LADDER["cc1"], 2.0)
    x_th = np.imag(zs + z2)
    rn = miller.rn_eq11(p["gm1"], 1.0, 2.0)
    c = p["cpi1"] + p["cbc"]
    f_spice = 1 + spice["rg"] + spice["rx"]                      # the terms eq. 10 stands for
    f_eq10 = miller.nf_eq10(f, zs, z2, c, rn)
    cross = miller.f_cross_eq10(f, zs, z2, c, rn)
    excess = miller.db10(f_eq10) - miller.db10(f_spice)
    assert np.all(np.sign(cross[np.abs(x_th) > 1]) == -np.sign(x_th[np.abs(x_th) > 1]))
    assert np.all(excess[x_th < -10] < 0) and np.all(excess[x_th > 10] > 0)
    assert abs(x_th[2]) < 1 and abs(excess[2]) < 0.01
    holds = np.abs(cross) < 0.04 * f_spice
    misses = np.abs(cross) > 0.06 * f_spice
    assert np.all(np.abs(excess[holds]) < 0.2)
    assert np.all(np.abs(excess[misses]) > 0.2)
    assert list(f[holds] / 1e9) == pytest.approx([0.2, 0.3, 0.4])
    band = (f >= 0.8e9 - 1) & (f <= 2.5e9 + 1)
    assert np.all(misses[band]) and np.all(x_th[band] > 15)
    assert excess[24] > 1.0
    f_bound, _ = miller.nf_bound(f, p["gm1"], p["cpi1"], p["cbc"], 1.0, 2.0, **LADDER)
    assert np.all(f_bound[band] > spice["total"][band])


# ---- the CLI, and (d) missing or garbled input ----

EXAMPLE = ["--gm1", "60m", "--rl1", "250", "--cl1", "1.3p", "--cpi1", "0.45p", "--cbc", "0.35p"]
NAMES = ([f"{q}_{tag}_{u}" for tag in ("0g8", "1g6", "2g5")
          for q, u in (("r_eq1", "ohm"), ("c2_eq1", "pf"), ("r_eq9", "ohm"), ("c2_eq9", "pf"),
                       ("s11_eq9", "db"))]
         + [f"{q}_{tag}{u}" for tag in ("0g8", "2g5")
            for q, u in (("f_l1", ""), ("f_l2", ""), ("f_rg", ""), ("f_eq10", ""), ("nf_bound", "_db"),
                         ("nf_linear", "_db"))]
         + ["cbc_eq12_0g8_pf", "fl_min_eq13_ghz"])


def run_cli(args, capsys):
    rc = miller.main(["miller.py", *args])
    out = capsys.readouterr()
    return rc, out.out, out.err


def figures_of(args, capsys):
    rc, out, err = run_cli(args, capsys)
    assert rc == 0, err
    assert err == ""
    pairs = [ln.split(" = ") for ln in out.splitlines()]
    return {k: float(v) for k, v in pairs}


def test_cli_prints_the_figures(capsys):
    figs = figures_of(EXAMPLE, capsys)
    assert list(figs) == NAMES
    assert all(np.isfinite(v) for v in figs.values())
    # eq. 1: the same R and C2 at every frequency; eq. 9 from the functions (Rg = 2 ohm only
    # enters S11 and the noise)
    assert figs["r_eq1_0g8_ohm"] == pytest.approx(73.6607, abs=1e-4)
    assert figs["c2_eq1_2g5_pf"] == pytest.approx(6.05, rel=1e-9)
    for tag, f in miller.SPOT_HZ.items():
        r, c = miller.series_rc(f, stage1_zin(f, STAGE1))
        assert figs[f"r_eq9_{tag}_ohm"] == pytest.approx(r, rel=1e-8)
        assert figs[f"c2_eq9_{tag}_pf"] == pytest.approx(c * 1e12, rel=1e-8)
    assert figs["r_eq9_0g8_ohm"] > figs["r_eq9_1g6_ohm"] > figs["r_eq9_2g5_ohm"]
    f_b, _ = miller.nf_bound(0.8e9, 60e-3, 0.45e-12, 0.35e-12, 1.0, 2.0, **LADDER)
    assert figs["nf_bound_0g8_db"] == pytest.approx(miller.db10(f_b), rel=1e-8)
    assert figs["nf_bound_2g5_db"] > figs["nf_linear_2g5_db"]


def test_cli_file_and_options(tmp_path, capsys):
    path = tmp_path / "stage1.txt"
    path.write_text("# the design point\ngm1 = 0.06\nrl1 = 250   # ohm\ncl1 = 1.3e-12\n\n"
                    "cpi1 = 450f\ncbc = 0.35p\n")
    assert figures_of(["--file", str(path)], capsys) == figures_of(EXAMPLE, capsys)
    # the optional keys reach the figures: eq. 14 appears with cmu1, stage 2 moves eq. 9
    more = figures_of(EXAMPLE + ["--cmu1", "0.1p", "--cpi2", "0.3p", "--cmu2", "50f",
                                 "--gm2", "55m", "--l3", "3n"], capsys)
    assert list(more) == NAMES + ["fl_max_eq14_ghz"]
    assert more["fl_max_eq14_ghz"] == pytest.approx(
        miller.fl_max_eq14(0.45e-12, 0.1e-12, 60e-3, 250.0) / 1e9, rel=1e-8)
    # ro1 takes RL1's place in the Miller figures and eqs. 12 to 14, never in RL1's noise
    with_ro = figures_of(EXAMPLE + ["--ro1", "300"], capsys)
    as_rl = figures_of(["--gm1", "60m", "--rl1", str(250 * 300 / 550), "--cl1", "1.3p",
                        "--cpi1", "0.45p", "--cbc", "0.35p"], capsys)
    for name in with_ro:
        if name.startswith(("r_eq", "c2_eq", "s11_eq", "cbc_eq12", "fl_")):
            assert with_ro[name] == pytest.approx(as_rl[name], rel=1e-9), name
    base = figures_of(EXAMPLE, capsys)
    assert with_ro["nf_linear_2g5_db"] == pytest.approx(base["nf_linear_2g5_db"], rel=1e-12)
    assert with_ro["nf_linear_2g5_db"] != pytest.approx(as_rl["nf_linear_2g5_db"], rel=1e-6)
    assert figures_of(EXAMPLE + ["--ro1", "inf"], capsys) == base
    base = figures_of(EXAMPLE, capsys)
    assert abs(more["r_eq9_1g6_ohm"] - base["r_eq9_1g6_ohm"]) > 1.0
    # SPICE scale suffixes: m is milli, meg is mega
    assert miller.parse_value("gm1", "60m") == pytest.approx(0.06)
    assert miller.parse_value("rl1", "1meg") == pytest.approx(1e6)
    assert miller.parse_value("cbc", "350F") == pytest.approx(350e-15)
    # a standalone run exits 0
    res = subprocess.run([sys.executable, "tools/miller.py", *EXAMPLE], cwd=ROOT,
                         capture_output=True, text=True, check=False)
    assert res.returncode == 0 and res.stderr == ""
    assert res.stdout.splitlines()[0].startswith("r_eq1_0g8_ohm = ")


@pytest.mark.parametrize("args", [
    [],                                                   # nothing
    EXAMPLE[:-2],                                         # cbc missing
    EXAMPLE[:-1],                                         # --cbc with no value
    EXAMPLE[:-1] + ["abc"],                               # not a number
    EXAMPLE[:-1] + ["0.35pF"],                            # a unit after the suffix
    EXAMPLE[:-1] + ["nan"],
    EXAMPLE[:-1] + ["inf"],
    EXAMPLE[:-1] + ["-0.35p"],                            # negative
    EXAMPLE[:-1] + ["0"],                                 # CBC = 0
    EXAMPLE + ["--gm1", "50m"],                           # given twice
    EXAMPLE + ["--gm3", "50m"],                           # unknown key
    EXAMPLE + ["--cpi2", "0.3p", "--gm2", "55m"],         # stage 2 half given
    EXAMPLE + ["--rpi2", "25k"],                          # rpi2 without stage 2
    EXAMPLE + ["0.1p"],                                   # a stray value
    ["--file", "/nonexistent/stage1.txt"],
])
def test_bad_arguments_fail(args, capsys):
    rc, out, err = run_cli(args, capsys)
    assert rc != 0
    assert out == ""
    assert "error" in err


@pytest.mark.parametrize("text", [
    "",                                                   # empty
    "# only a comment\n",
    "gm1 = 60m\nrl1 = 250\ncl1 = 1.3p\ncpi1 = 0.45p\n",   # cbc missing
    "gm1 = 60m\nrl1 250\ncl1 = 1.3p\ncpi1 = 0.45p\ncbc = 0.35p\n",    # no '='
    "gm1 = 60m\nrl1 =\ncl1 = 1.3p\ncpi1 = 0.45p\ncbc = 0.35p\n",      # no value
    "gm1 = 60m\nrl1 = 2 50\ncl1 = 1.3p\ncpi1 = 0.45p\ncbc = 0.35p\n",  # garbled value
    "gm1 = 60m\nrl1 = 250\ncl1 = 1.3p\ncpi1 = 0.45p\ncbc = 0.35p\ncbc = 0.3p\n",  # twice
])
def test_bad_files_fail(tmp_path, capsys, text):
    path = tmp_path / "stage1.txt"
    path.write_text(text)
    rc, out, err = run_cli(["--file", str(path)], capsys)
    assert rc != 0
    assert out == ""
    assert "error" in err


def test_bad_input_fails_standalone():
    res = subprocess.run([sys.executable, "tools/miller.py", "--gm1", "60m"], cwd=ROOT,
                         capture_output=True, text=True, check=False)
    assert res.returncode != 0 and res.stdout == "" and "error" in res.stderr
