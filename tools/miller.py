#!/usr/bin/env python3
"""Stage 1's Miller input and the LC-ladder's noise-figure bound (the paper's eqs. 1 to 14)."""

import math
import re
import sys

import numpy as np

RS = 50.0                  # ohm, the port and source resistance
COIL_Q = 10.0              # the coils' Q at COIL_Q_HZ: fixed series resistance
COIL_Q_HZ = 1.6e9
SPOT_HZ = {"0g8": 0.8e9, "1g6": 1.6e9, "2g5": 2.5e9}
EDGE_HZ = {"0g8": 0.8e9, "2g5": 2.5e9}


def omega(f):
    """Angular frequency, rad/s."""
    return 2.0 * np.pi * np.asarray(f, dtype=float)


def z_cap(f, c):
    """1/(jw C) of a series capacitor; an infinite C is a short."""
    return -1j / (omega(f) * c)


def parallel(*impedances):
    """Impedances in parallel; an infinite one is open."""
    return 1.0 / sum(1.0 / np.asarray(z, dtype=complex) for z in impedances)


def series_rc(f, z):
    """(R, C2) of Z = R + 1/(jw C2): R = Re Z, C2 = -1/(w Im Z)."""
    z = np.asarray(z, dtype=complex)
    return z.real, -1.0 / (omega(f) * z.imag)


# ---- eqs. (1), (2), (8), (9): the Miller input of stage 1 ----

def r_drain(rl1, ro1=np.inf):
    """RL1 || ro1: the resistance at d1 that sets stage 1's gain A = gm1 (RL1 || ro1)."""
    return 1.0 / (1.0 / rl1 + 1.0 / ro1)


def zin_eq1(f, gm1, rl1, cl1, cpi1, cbc, ro1=np.inf):
    """Eq. (1): RL1/(1 + gm1 RL1) (1 + CL1/CBC) + 1/(jw (Cpi1 + CBC (1 + gm1 RL1))),
    RL1 taken as RL1 || ro1."""
    rl1 = r_drain(rl1, ro1)
    a = gm1 * rl1
    r = rl1 / (1.0 + a) * (1.0 + cl1 / cbc)
    return r + z_cap(f, cpi1 + cbc * (1.0 + a)) + 0j * omega(f)


def zin_eq2(f, gm1, rl1, cl1, cpi1, cbc, ro1=np.inf):
    """Eq. (2): RL1/(1 + jw RL1 CL1 + gm1 RL1)
    + 1/(jw (Cpi1 + CBC (1 + gm1 RL1/(1 + jw RL1 CL1)))), RL1 taken as RL1 || ro1."""
    w = omega(f)
    rl1 = r_drain(rl1, ro1)
    a = gm1 * rl1
    jwt = 1j * w * rl1 * cl1
    return rl1 / (1.0 + jwt + a) + 1.0 / (1j * w * (cpi1 + cbc * (1.0 + a / (1.0 + jwt))))


def yin2(f, rpi2, cpi2, cmu2, gm2, l3):
    """Eq. (8): YIN,2 = 1/Rpi2 + jw (Cpi2 + Cmu2) - w^2 gm2 L3 Cmu2 (Rpi2 = inf for a MOSFET)."""
    w = omega(f)
    return 1.0 / rpi2 + 1j * w * (cpi2 + cmu2) - w ** 2 * gm2 * l3 * cmu2


def zl1(f, rl1, cl1, zin2=np.inf, ro1=np.inf):
    """ZL1 = RL1 || ro1 || 1/(jw CL1) || ZIN,2 (section 4 with M1's output resistance);
    zin2 = inf leaves stage 2 out, ro1 = inf the channel-length modulation."""
    return 1.0 / (1.0 / r_drain(rl1, ro1) + 1j * omega(f) * cl1
                  + 1.0 / np.asarray(zin2, dtype=complex))


def zin_eq9(f, gm1, zl1, cbc):
    """Eq. (9): ZT,IN = (ZL1 + 1/(jw CBC)) / (1 + gm1 ZL1), the Miller impedance through CBC."""
    return (zl1 + z_cap(f, cbc)) / (1.0 + gm1 * zl1)


def zin_stage1(f, gm1, zl1, cbc, cpi1):
    """Stage 1's whole input: eq. (9) in parallel with the gate's own Cpi1."""
    return 1.0 / (1.0 / zin_eq9(f, gm1, zl1, cbc) + 1j * omega(f) * cpi1)


def eq1_error(f, gm1, rl1, cl1, cpi1, cbc, ro1=np.inf):
    """R of eq. (1) over R of eq. (9) with Cpi1 in parallel, less 1, on the same
    ZL1 = RL1 || ro1 || 1/(jw CL1) (stage 2 left out, as eq. (1) leaves it)."""
    r1, _ = series_rc(f, zin_eq1(f, gm1, rl1, cl1, cpi1, cbc, ro1))
    r9, _ = series_rc(f, zin_stage1(f, gm1, zl1(f, rl1, cl1, ro1=ro1), cbc, cpi1))
    return r1 / r9 - 1.0


# ---- the ladder ----

def coil_r(l):
    """The coils' fixed series resistance, R = 2 pi 1.6 GHz L / 10 (Q = 10 at 1.6 GHz)."""
    return 2.0 * np.pi * COIL_Q_HZ * l / COIL_Q


def z_coil(f, l):
    """A coil: R + jw L."""
    return coil_r(l) + 1j * omega(f) * l


def z_shunt(f, l1, c1):
    """The ladder's shunt branch at the port: (R_L1 + jw L1) || 1/(jw C1)."""
    return 1.0 / (1.0 / z_coil(f, l1) + 1j * omega(f) * c1)


def z_series(f, l2, cc1, rg=0.0):
    """Z2: the series branch from the port node to the gate, R_L2 + jw L2 + 1/(jw Cc1) + Rg."""
    return z_coil(f, l2) + z_cap(f, cc1) + rg


def z_source(f, l1, c1, rs=RS):
    """ZS: the source's Thevenin impedance at the port node, RS || shunt branch."""
    return parallel(rs + 0j * omega(f), z_shunt(f, l1, c1))


def ladder_zin(f, zamp, l1, c1, l2, cc1, rg=0.0):
    """Impedance seen from the port: shunt branch || (Z2 + stage 1's input zamp)."""
    return parallel(z_shunt(f, l1, c1), z_series(f, l2, cc1, rg) + zamp)


def s11(z, z0=RS):
    """Reflection of impedance z in a z0 port, (z - z0)/(z + z0)."""
    return (z - z0) / (z + z0)


def db20(x):
    """20 log10 |x|."""
    return 20.0 * np.log10(np.abs(x))


def db10(x):
    """10 log10 x, for a noise factor."""
    return 10.0 * np.log10(x)


# ---- eqs. (10)-(14): noise figure against the band ----

def rn_eq11(gm1, gamma, rg=0.0):
    """Eq. (11) for a MOSFET: the noise resistance Rg + gamma/gm1 in place of rb + VT/(2 IC)."""
    return rg + gamma / gm1


def nf_eq10(f, zs, z2, c, rn, rs=RS):
    """Eq. (10): noise factor F = 1 + Rn RS (1/|ZS|^2 + |1 + Z2/ZS|^2 |w C|^2).

    c is the paper's CBC; for a MOSFET pass Cpi1 + CBC (see the module's derivation).
    """
    w = omega(f)
    return 1.0 + rn * rs * (1.0 / np.abs(zs) ** 2 + np.abs(1.0 + z2 / zs) ** 2 * (w * c) ** 2)


def f_drain_noise(f, zs, z2, gm1, cpi1, cbc, rn, rs=RS):
    """F - 1 of a drain noise current 4kT gm1^2 rn, referred exactly (no eq.-(10) approximation).

    rn = gamma/gm1 for the channel, 1/(gm1^2 RL1) for the load resistor. Z2 must hold Rg.
    """
    w = omega(f)
    cin = cpi1 + cbc
    shape = np.abs(1.0 / zs + 1j * w * cin * (1.0 + z2 / zs)) ** 2
    return rn * rs * shape * np.abs(gm1 / (gm1 - 1j * w * cbc)) ** 2


def f_cross_eq10(f, zs, z2, c, rn, rs=RS):
    """The cross term that eq. (10) drops: Rn RS 2 Re{conj(1/ZS) jw C (1 + Z2/ZS)}.

    Equal to -2 w C Im(ZS + Z2) Rn RS/|ZS|^2: negative where the gate sees an inductive source.
    """
    w = omega(f)
    return rn * rs * 2.0 * np.real(np.conj(1.0 / zs) * 1j * w * c * (1.0 + z2 / zs))


def f_series_noise(r, zs, rs=RS):
    """F - 1 of a noisy resistor r in series between the port node and the gate: r RS/|ZS|^2."""
    return r * rs / np.abs(zs) ** 2


def f_shunt_coil(f, l1, rs=RS):
    """F - 1 of the shunt coil's loss at the port node: RS/Rp, Rp = (R^2 + w^2 L1^2)/R."""
    r = coil_r(l1)
    rp = (r ** 2 + (omega(f) * l1) ** 2) / r
    return rs / rp


def coil_loss_terms(f, l1, c1, l2, rs=RS):
    """Noise-factor terms of the coil losses at f: (L1 shunt loss RS/Rp, L2 loss R_L2 RS/|ZS|^2)."""
    zs = z_source(f, l1, c1, rs)
    return f_shunt_coil(f, l1, rs), f_series_noise(coil_r(l2), zs, rs)


def cbc_eq12(fl, gm1, rl1, rs=RS, cpi1=0.0):
    """Eq. (12): CBC = 1/(wl RS (1 + gm1 RL1)); pass RL1 || ro1 as rl1.

    With cpi1 (MOSFET form): CBC = (1/(wl RS) - Cpi1)/(1 + gm1 RL1).
    """
    return (1.0 / (omega(fl) * rs) - cpi1) / (1.0 + gm1 * rl1)


def fl_eq12(gm1, rl1, cpi1, cbc, rs=RS):
    """Eq. (12) solved for the corner: 1/(2 pi RS C2), C2 = Cpi1 + CBC (1 + gm1 RL1) (Hz)."""
    return 1.0 / (2.0 * np.pi * rs * (cpi1 + cbc * (1.0 + gm1 * rl1)))


def c_max_eq10(fu, f_max, zs, z2, rn, rs=RS):
    """The largest capacitance C of eq. (10) that keeps F <= f_max at fu (nan when none does)."""
    head = (f_max - 1.0) / (rn * rs) - 1.0 / np.abs(zs) ** 2
    with np.errstate(invalid="ignore"):
        return np.sqrt(head / np.abs(1.0 + z2 / zs) ** 2) / omega(fu)


def fl_min_eq13(fu, f_max, zs, z2, rn, gm1, rl1, rs=RS, cpi1=0.0):
    """Eq. (13): the least lower corner (Hz) at which the noise factor at fu stays <= f_max.

    zs and z2 are taken at fu. With cpi1 > 0 the MOSFET form: C = Cpi1 + CBC in eq. (10) and
    C2 = Cpi1 + CBC (1 + gm1 RL1) = 1/(wl RS). inf when no CBC >= 0 meets f_max.
    """
    a = gm1 * rl1
    c_max = c_max_eq10(fu, f_max, zs, z2, rn, rs)
    cbc_max = c_max - cpi1
    c2_max = cpi1 + cbc_max * (1.0 + a)
    ok = np.isfinite(c2_max) & (cbc_max > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        wl = np.where(ok, 1.0 / (rs * np.where(ok, c2_max, 1.0)), np.inf)
    return wl / (2.0 * np.pi)


def fl_max_eq14(cpi1, cmu1, gm1, rl1, rs=RS):
    """Eq. (14): the largest lower corner (Hz), 1/(2 pi RS (Cpi1 + Cmu1 (1 + gm1 RL1)))."""
    return 1.0 / (2.0 * np.pi * rs * (cpi1 + cmu1 * (1.0 + gm1 * rl1)))


def nf_bound(f, gm1, cpi1, cbc, gamma, rg, l1, c1, l2, cc1, rs=RS):
    """The paper's estimate at f: the coil losses, Rg as a series source term, and eq. (10) in
    its MOSFET form (C = Cpi1 + CBC, Rn = gamma/gm1, Rg inside Z2 only).

    Returns (F, {term: F - 1 share}).
    """
    zs = z_source(f, l1, c1, rs)
    z2 = z_series(f, l2, cc1, rg)
    t_l1, t_l2 = coil_loss_terms(f, l1, c1, l2, rs)
    t_rg = f_series_noise(rg, zs, rs)
    t_amp = nf_eq10(f, zs, z2, cpi1 + cbc, rn_eq11(gm1, gamma), rs) - 1.0
    terms = {"l1": t_l1, "l2": t_l2, "rg": t_rg, "eq10": t_amp}
    return 1.0 + t_l1 + t_l2 + t_rg + t_amp, terms


def nf_linear(f, gm1, rl1, cpi1, cbc, gamma, rg, l1, c1, l2, cc1, rs=RS):
    """The linear model's noise factor, exact: coil losses, Rg, channel noise and RL1.

    Returns (F, {term: F - 1 share}). Stage 2 and the gate feed are left out.
    """
    zs = z_source(f, l1, c1, rs)
    z2 = z_series(f, l2, cc1, rg)
    t_l1, t_l2 = coil_loss_terms(f, l1, c1, l2, rs)
    terms = {
        "l1": t_l1,
        "l2": t_l2,
        "rg": f_series_noise(rg, zs, rs),
        "channel": f_drain_noise(f, zs, z2, gm1, cpi1, cbc, gamma / gm1, rs),
        "rl1": f_drain_noise(f, zs, z2, gm1, cpi1, cbc, 1.0 / (gm1 ** 2 * rl1), rs),
    }
    return 1.0 + sum(terms.values()), terms


# ---- CLI ----

class InputError(Exception):
    """The input cannot give a trustworthy figure."""


REQUIRED = ("gm1", "rl1", "cl1", "cpi1", "cbc")
DEFAULTS = {
    "gamma": 1.0, "rg": 2.0, "l1": 7.8e-9, "c1": 1.6e-12, "l2": 4.1e-9, "cc1": 30e-12,
    "rs": RS, "nf_max_db": 5.0, "fu": 2.5e9, "rpi2": math.inf, "ro1": math.inf,
}
OPTIONAL = ("cmu1", "cpi2", "cmu2", "gm2", "l3")
STAGE2 = ("cpi2", "cmu2", "gm2", "l3")
# keys that may be zero; every other key must be > 0 (rpi2 and ro1 may be inf)
MAY_BE_ZERO = ("cl1", "cpi1", "rg", "cpi2")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?([a-z]*)$",
                    re.IGNORECASE)


def spice_value(text, units=False):
    """A number with an optional SPICE scale suffix, and with units after it when units is True
    (ignored, as SPICE does); None when the text is not such a number."""
    m = NUMBER.match(text.strip())
    if not m or (m.group(3) and not units):
        return None
    return float(m.group(1)) * (SCALE[m.group(2).lower()] if m.group(2) else 1.0)


def parse_value(key, text):
    """A number with an optional SPICE scale suffix; 'inf' only for rpi2 and ro1."""
    text = text.strip()
    if key in ("rpi2", "ro1") and text.lower() == "inf":
        return math.inf
    value = spice_value(text)
    if value is None:
        raise InputError(f"{key}: '{text}' is not a number")
    if not math.isfinite(value):
        raise InputError(f"{key}: '{text}' is not finite")
    return value


def read_file(path):
    """[(key, text)] from 'key = value' lines; '#' starts a comment."""
    try:
        with open(path, encoding="utf-8") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise InputError(f"cannot read {path}: {err}") from err
    pairs = []
    for n, line in enumerate(lines, 1):
        body = line.split("#", 1)[0].strip()
        if not body:
            continue
        key, sep, text = body.partition("=")
        if not sep or not key.strip() or not text.strip():
            raise InputError(f"{path}:{n}: not a 'key = value' line: '{line.strip()}'")
        pairs.append((key.strip(), text.strip()))
    if not pairs:
        raise InputError(f"{path}: no 'key = value' line")
    return pairs


def parse_args(argv):
    """{key: value} from --key value pairs and --file FILE."""
    pairs = []
    args = list(argv)
    if not args:
        raise InputError("no input given")
    while args:
        flag = args.pop(0)
        if not flag.startswith("--") or len(flag) < 3:
            raise InputError(f"expected --key value, got '{flag}'")
        name = flag[2:]
        if "=" in name:
            name, text = name.split("=", 1)
        elif args:
            text = args.pop(0)
        else:
            raise InputError(f"{flag} has no value")
        if name == "file":
            pairs += read_file(text)
        else:
            pairs.append((name, text))
    params = {}
    for key, text in pairs:
        if key not in REQUIRED and key not in DEFAULTS and key not in OPTIONAL:
            raise InputError(f"unknown key '{key}'")
        if key in params:
            raise InputError(f"'{key}' is given twice")
        params[key] = parse_value(key, text)
    missing = [k for k in REQUIRED if k not in params]
    if missing:
        raise InputError("missing " + ", ".join(missing))
    given2 = [k for k in STAGE2 if k in params]
    if given2 and len(given2) != len(STAGE2):
        raise InputError("stage 2 needs all of " + ", ".join(STAGE2) + " or none")
    for key, value in params.items():
        if value < 0 or (value == 0 and key not in MAY_BE_ZERO):
            raise InputError(f"{key} = {value:g} is out of range")
    if "rpi2" in params and not given2:
        raise InputError("rpi2 needs " + ", ".join(STAGE2))
    out = dict(DEFAULTS)
    out.update(params)
    return out


def figures(p):
    """The printed figures, in order, as (name, value) pairs."""
    zin2 = np.inf
    out = []
    for tag, f in SPOT_HZ.items():
        if "gm2" in p:
            zin2 = 1.0 / yin2(f, p["rpi2"], p["cpi2"], p["cmu2"], p["gm2"], p["l3"])
        z1 = zin_eq1(f, p["gm1"], p["rl1"], p["cl1"], p["cpi1"], p["cbc"], p["ro1"])
        z9 = zin_stage1(f, p["gm1"], zl1(f, p["rl1"], p["cl1"], zin2, p["ro1"]), p["cbc"],
                        p["cpi1"])
        r1, c1 = series_rc(f, z1)
        r9, c9 = series_rc(f, z9)
        zp = ladder_zin(f, z9, p["l1"], p["c1"], p["l2"], p["cc1"], p["rg"])
        out += [(f"r_eq1_{tag}_ohm", r1), (f"c2_eq1_{tag}_pf", c1 * 1e12),
                (f"r_eq9_{tag}_ohm", r9), (f"c2_eq9_{tag}_pf", c9 * 1e12),
                (f"s11_eq9_{tag}_db", db20(s11(zp, p["rs"])))]
    common = dict(gm1=p["gm1"], cpi1=p["cpi1"], cbc=p["cbc"], gamma=p["gamma"], rg=p["rg"],
                  l1=p["l1"], c1=p["c1"], l2=p["l2"], cc1=p["cc1"], rs=p["rs"])
    for tag, f in EDGE_HZ.items():
        fb, terms = nf_bound(f, **common)
        fl, _ = nf_linear(f, rl1=p["rl1"], **common)
        out += [(f"f_l1_{tag}", terms["l1"]), (f"f_l2_{tag}", terms["l2"]),
                (f"f_rg_{tag}", terms["rg"]), (f"f_eq10_{tag}", terms["eq10"]), (f"nf_bound_{tag}_db", db10(fb)),
                (f"nf_linear_{tag}_db", db10(fl))]
    rd = r_drain(p["rl1"], p["ro1"])
    out.append(("cbc_eq12_0g8_pf", cbc_eq12(0.8e9, p["gm1"], rd, p["rs"], p["cpi1"]) * 1e12))
    # eq. (13): the budget left to the channel at fu once the coil losses and Rg are taken off
    fu = p["fu"]
    zs = z_source(fu, p["l1"], p["c1"], p["rs"])
    z2 = z_series(fu, p["l2"], p["cc1"], p["rg"])
    f_left = 10 ** (p["nf_max_db"] / 10) - sum(coil_loss_terms(fu, p["l1"], p["c1"], p["l2"],
                                                               p["rs"]))
    f_left -= f_series_noise(p["rg"], zs, p["rs"])
    rn = rn_eq11(p["gm1"], p["gamma"])
    out.append(("fl_min_eq13_ghz",
                fl_min_eq13(fu, f_left, zs, z2, rn, p["gm1"], rd, p["rs"], p["cpi1"]) / 1e9))
    if "cmu1" in p:
        out.append(("fl_max_eq14_ghz", fl_max_eq14(p["cpi1"], p["cmu1"], p["gm1"], rd,
                                                   p["rs"]) / 1e9))
    for name, value in out:
        value = float(value)
        if np.isnan(value) or (np.isinf(value) and name != "fl_min_eq13_ghz"):
            raise InputError(f"{name} is not finite")
    return [(name, float(value)) for name, value in out]


def main(argv):
    """CLI: print the figures for the parameters in argv[1:]."""
    prog = "miller"
    try:
        out = figures(parse_args(argv[1:]))
    except InputError as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        print(f"usage: python3 tools/{prog}.py --gm1 G --rl1 R --cl1 C --cpi1 C --cbc C "
              "[--key value ...] [--file FILE]", file=sys.stderr)
        return 2
    for name, value in out:
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
