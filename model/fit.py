#!/usr/bin/env python3
"""Parameters of the model blolad_amp from the block simulations of model/stages.sp at one corner."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import wrdata  # noqa: E402

DEGREE = 6             # total degree of the DC polynomial; its terms to third order are kept
MAX_FIT_RMS = 1e-5     # polynomial residual, rms, against the span of the current
AGREE = 0.01           # DC gm, go against Re(Y) over the band, relative
NOISE_BAND_HZ = (0.8e9, 2.5e9)  # the drain-noise runs' span, main band (band 1: 0.4 to 0.8 GHz)
MAX_NOISE_MISFIT = 0.01        # white plus flicker against the channel noise, relative, worst point
EF_GRID = np.arange(0.3, 2.5005, 0.001)  # flicker exponents tried
K_B = 1.380649e-23
MODULE = "blolad_amp"
BIAS_KEYS = ("vg1", "vd1", "vdd1", "vg2", "vd2", "vpk", "vdd2", "vgx", "vb1", "vband")
TERMS = ((1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (3, 0), (2, 1), (1, 2), (0, 3))
# Past the bias (model/swing.sp): each stage's DC grid over its swing at the transistors' input
# P1dB + 6 dB with about 20 % to spare (tt: g1 -0.09/+0.07, d1 -0.32/+0.17, g2 -0.28/+0.14,
# d2 -0.43/+0.24 V at -14 dBm), as (start, stop, step) of the gate and the drain offsets, V.
WIDE = {"1": ((-0.14, 0.12, 0.01), (-0.45, 0.25, 0.05)),
        "2": ((-0.34, 0.20, 0.01), (-0.55, 0.30, 0.05))}
BEYOND = ((4, 0), (5, 0), (6, 0), (7, 0), (3, 1), (4, 1), (5, 1), (6, 1),
          (2, 2), (3, 2), (4, 2), (5, 2))
CLAMP = 1.3            # the clamps sit this far past the grid's edges
MAX_WIDE_RMS = 0.01    # wide fit's residual, rms, against the span of the current
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"


class FitError(Exception):
    """The block simulations cannot give a trustworthy parameter."""


# ---------------------------------------------------------------- input
def read_columns(path):
    """{name: array} of a wrdata file; a complex vector, two columns under one name, as one array."""
    try:
        names, data = wrdata.read_table(path, min_rows=1, rising=False)
    except wrdata.MeasureError as err:
        raise FitError(str(err)) from None
    out = {}
    i = 0
    while i < len(names):
        name = names[i]
        if name in out:
            raise FitError(f"{path}: vector {name} given twice")
        if i + 1 < len(names) and names[i + 1] == name:
            out[name] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            out[name] = data[:, i]
            i += 1
    return out


def column(data, name, path):
    if name not in data:
        raise FitError(f"{path}: no vector {name} (has {', '.join(data)})")
    return data[name]


def read_bias(path):
    """{name: volts} from '.param name = value' lines, every key of BIAS_KEYS once."""
    if not os.path.isfile(path):
        raise FitError(f"{path}: no such file")
    bias = {}
    with open(path, encoding="ascii", errors="replace") as fh:
        for num, line in enumerate(fh, start=1):
            if not line.strip():
                continue
            m = re.fullmatch(rf"\.param\s+(\w+)\s*=\s*({NUMBER})\s*", line.strip())
            if not m:
                raise FitError(f"{path}:{num}: not a '.param name = value' line: {line.strip()!r}")
            if m.group(1) in bias:
                raise FitError(f"{path}:{num}: {m.group(1)} given twice")
            bias[m.group(1)] = float(m.group(2))
    missing = [k for k in BIAS_KEYS if k not in bias]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    return bias


# ---------------------------------------------------------------- fits
def taylor_fit(x, y, i, degree=DEGREE):
    """Taylor coefficients of i(x, y) at (0, 0) from a least-squares polynomial over a grid.

    x, y: offsets from the bias (V); i: current (A). The polynomial holds every x^j y^k with
    j + k <= degree (scaled to the grid's half-spans for conditioning); returns ({(j, k): a_jk}
    for the TERMS to third order, rms residual / span of i). The grid must hold degree + 1
    distinct values of each variable on both sides of the bias.
    """
    x, y, i = (np.asarray(v, dtype=float) for v in (x, y, i))
    if not (x.shape == y.shape == i.shape) or x.ndim != 1:
        raise FitError("the DC grid's columns differ in length")
    for name, v in (("gate", x), ("drain", y)):
        levels = np.unique(np.round(v, 9))
        if levels.size < degree + 1:
            raise FitError(f"the DC grid holds {levels.size} {name} values, the polynomial of "
                           f"degree {degree} needs {degree + 1}")
        if not (levels[0] < 0 < levels[-1]):
            raise FitError(f"the DC grid's {name} values do not straddle the bias")
    sx, sy = np.max(np.abs(x)), np.max(np.abs(y))
    powers = [(j, k) for j in range(degree + 1) for k in range(degree + 1 - j)]
    a = np.column_stack([(x / sx) ** j * (y / sy) ** k for j, k in powers])
    coef, _, rank, _ = np.linalg.lstsq(a, i, rcond=None)
    if rank < len(powers):
        raise FitError(f"the DC grid cannot fix a polynomial of degree {degree} (rank {rank})")
    span = np.ptp(i)
    if not span > 0:
        raise FitError("the DC current does not move over the grid")
    rms = float(np.sqrt(np.mean((i - a @ coef) ** 2)) / span)
    if rms > MAX_FIT_RMS:
        raise FitError(f"the DC polynomial misses the data by {rms:.2e} of its span "
                       f"(at most {MAX_FIT_RMS:g}): garbled or non-smooth data")
    by_power = dict(zip(powers, coef))
    return {t: by_power[t] / (sx ** t[0] * sy ** t[1]) for t in TERMS}, rms


def band_fit(f, y):
    """(G, C) of y = G + jwC fitted over the frequencies f by least squares: G is the mean of
    Re(y), C = sum(w Im y)/sum(w^2)."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    if f.size < 2 or np.any(f <= 0):
        raise FitError("the band fit needs two or more positive frequencies")
    w = 2 * np.pi * f
    return float(np.mean(y.real)), float(np.sum(w * y.imag) / np.sum(w ** 2))


def y_matrix(folder, drives, senses):
    """Y[sense][drive] over the band from the AC files: Y = -i(V) (current into the cell) per
    1 V of the driven source. drives: {drive: file}; returns (f, {(sense, drive): array})."""
    f = None
    y = {}
    for drive, name in drives.items():
        path = os.path.join(folder, name)
        d = read_columns(path)
        fd = column(d, "frequency", path)
        if f is None:
            f = fd
        elif fd.shape != f.shape or np.any(np.abs(fd - f) > 1e-6 * f):
            raise FitError(f"{path}: frequencies differ from the other AC runs")
        for sense in senses:
            y[(sense, drive)] = -np.asarray(column(d, f"i({sense})", path), dtype=complex)
    return f, y


def check_agree(name, dc, ac):
    if not abs(dc - ac) <= AGREE * abs(ac):
        raise FitError(f"{name}: DC {dc:.6g} and AC {ac:.6g} differ by more than {AGREE:.0%}")


def positive(params, names):
    for n in names:
        if not params[n] > 0:
            raise FitError(f"{n} = {params[n]:.4g} is not positive")


def noise_spectrum(path, band_hz=NOISE_BAND_HZ):
    """(f, S) of a drain-noise run over the band: S in A^2/Hz (the current copied into 1 ohm)."""
    d = read_columns(path)
    f = np.asarray(column(d, "frequency", path), dtype=float)
    v = np.asarray(column(d, "onoise_spectrum", path), dtype=float)
    lo, hi = band_hz
    if f.size < 4 or abs(f[0] - lo) > 1e-6 * lo or abs(f[-1] - hi) > 1e-6 * hi:
        raise FitError(f"{path}: expected four or more points from {lo:g} to {hi:g} Hz")
    if np.any(v <= 0):
        raise FitError(f"{path}: a noise density is not positive")
    return f, v ** 2


def noise_pair(folder, on, off, band_hz=NOISE_BAND_HZ):
    """(f, S_on, S_off) of two drain-noise runs on the same frequencies."""
    f, s_on = noise_spectrum(os.path.join(folder, on), band_hz)
    f_off, s_off = noise_spectrum(os.path.join(folder, off), band_hz)
    if f_off.shape != f.shape or np.any(np.abs(f_off - f) > 1e-6 * f):
        raise FitError(f"{off}: frequencies differ from {on}'s")
    return f, s_on, s_off


def white_flicker_fit(f, s):
    """(white, kf, ef, misfit) of s = white + kf/f^ef over f by least squares, ef from a grid
    (EF_GRID); misfit is the worst |fit/s - 1|. No flicker (kf <= 0 at every ef): white alone."""
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    best = None
    for ef in EF_GRID:
        a = np.column_stack([np.ones_like(f), f ** -ef]) / s[:, None]
        coef = np.linalg.lstsq(a, np.ones_like(s), rcond=None)[0]
        if coef[1] <= 0:
            continue
        misfit = float(np.max(np.abs(a @ coef - 1)))
        if best is None or misfit < best[3]:
            best = (float(coef[0]), float(coef[1]), float(ef), misfit)
    white = float(np.mean(s))
    flat = (white, 0.0, 1.0, float(np.max(np.abs(white / s - 1))))
    out = flat if best is None or flat[3] <= best[3] else best
    if out[3] > MAX_NOISE_MISFIT:
        raise FitError(f"the channel noise is not white plus flicker: misses by {out[3]:.2%} "
                       f"(at most {MAX_NOISE_MISFIT:.0%})")
    return out


def thermal_r(name, s, temp_c):
    """The resistance whose 4kT/R is the mean of s, which must be flat over the band."""
    mean = float(np.mean(s))
    if not (mean > 0 and np.max(np.abs(s / mean - 1)) <= AGREE):
        raise FitError(f"{name}'s noise is not flat over the band (within {AGREE:.0%})")
    return 4 * K_B * (temp_c + 273.15) / mean


def channel_noise(folder, on, off, gm, temp_c, n, band_hz=NOISE_BAND_HZ):
    """M<n>'s channel noise from the drain-noise runs at the bias (on) and off: gamma<n> of its
    white part, kf<n> and ef<n> of its flicker part; and (f, S_off) for the loads."""
    f, s_on, s_off = noise_pair(folder, on, off, band_hz)
    white, kf, ef, misfit = white_flicker_fit(f, s_on - s_off)
    p = {f"gamma{n}": white / (4 * K_B * (temp_c + 273.15) * gm), f"kf{n}": kf, f"ef{n}": ef}
    return p, s_off, misfit


def fit_stage1(folder, bias):
    """Stage 1's parameters: Taylor terms, Cpi1, CBC, CL1; and the deselected branch's gate bus
    gx: its shunt rx, its capacitance cx to ground and cxd to d1. The block simulation holds the
    selected gate (g1), d1 and gx, so that CL1 is everything at d1 to ground, the deselected
    branch's junctions included, and that branch's feedback MIM is cxd alone."""
    path = os.path.join(folder, "dc1.txt")
    d = read_columns(path)
    a, rms = taylor_fit(column(d, "v(g1)", path) - bias["vg1"],
                        column(d, "v(d1)", path) - bias["vd1"],
                        -column(d, "i(Vd1)", path))
    f, y = y_matrix(folder, {"Vg1": "y_g.txt", "Vd1": "y_d.txt", "Vgx": "y_x.txt"},
                    ("Vg1", "Vd1", "Vgx"))
    c = {k: band_fit(f, v)[1] for k, v in y.items()}
    g21, _ = band_fit(f, y[("Vd1", "Vg1")])
    g22, _ = band_fit(f, y[("Vd1", "Vd1")])
    gxx, _ = band_fit(f, y[("Vgx", "Vgx")])
    check_agree("gm1", a[(1, 0)], g21)
    check_agree("go1", a[(0, 1)], g22)
    p = {"gm1": a[(1, 0)], "go1": a[(0, 1)]}
    p.update({f"a{j}{k}_1": a[(j, k)] for j, k in TERMS[2:]})
    g, dr, x = "Vg1", "Vd1", "Vgx"
    # Cdg - Cgd (about 90 fF in M1) left out: 0.004 dB of S21 at 1.6 GHz, tt
    p.update(cgs1=c[(g, g)] + c[(g, dr)] + c[(g, x)], cbc=-c[(g, dr)],
             cl1=c[(dr, dr)] + c[(g, dr)] + c[(dr, x)])
    p.update(rx=1.0 / gxx, cx=c[(x, x)] + c[(x, g)] + c[(x, dr)], cxd=-c[(x, dr)])
    positive(p, ("gm1", "go1", "cgs1", "cbc", "cl1", "rx", "cx", "cxd"))
    return p, rms


def fit_stage2(folder, bias):
    """Stage 2's parameters: M2's Taylor terms, Cpi2, Cmu2, d2's and pk's
    capacitance, RL2 (d2 to pk) and Rd (pk to the supply)."""
    path = os.path.join(folder, "dc2.txt")
    d = read_columns(path)
    a, rms = taylor_fit(column(d, "v(g2)", path) - bias["vg2"],
                        column(d, "v(d2)", path) - bias["vd2"],
                        -(column(d, "i(Vd2)", path) + column(d, "i(Vpk)", path)))
    f, y = y_matrix(folder, {"Vg2": "y_g.txt", "Vd2": "y_d.txt", "Vpk": "y_p.txt"},
                    ("Vg2", "Vd2", "Vpk"))
    fit = {k: band_fit(f, v) for k, v in y.items()}
    g = {k: v[0] for k, v in fit.items()}
    c = {k: v[1] for k, v in fit.items()}
    gd, dg, gp = ("Vg2", "Vd2"), ("Vd2", "Vg2"), ("Vg2", "Vpk")
    dd, dp, pp = ("Vd2", "Vd2"), ("Vd2", "Vpk"), ("Vpk", "Vpk")
    g_rl2 = -g[dp]
    check_agree("gm2", a[(1, 0)], g[dg])
    check_agree("go2", a[(0, 1)], g[dd] - g_rl2)
    p = {"gm2": a[(1, 0)], "go2": a[(0, 1)]}
    p.update({f"a{j}{k}_2": a[(j, k)] for j, k in TERMS[2:]})
    p.update(cgs2=c[("Vg2", "Vg2")] + c[gd] + c[gp], cgd2=-c[gd],
             cd2=c[dd] + c[gd], cpk=c[pp] + c[gp], rl2=1.0 / g_rl2,
             rd=1.0 / (g[pp] - g_rl2))
    positive(p, ("gm2", "go2", "cgs2", "cgd2", "cd2", "rl2", "rd"))
    return p, rms


def fit_noise(folder, p1, p2, temp_c, band_hz=NOISE_BAND_HZ):
    """The noise parameters: M1's and M2's channel noise (gamma, kf, ef), RL1 from d1's noise
    with M1 off; RL2's and Rd's noise, which the model makes from the fitted rl2 and rd, checked
    against d2's noise with M2 off and pk's. Returns (parameters, worst misfits)."""
    p, misfit = {}, {}
    for n, gm in ((1, p1["gm1"]), (2, p2["gm2"])):
        tag = "" if n == 1 else "2"
        noise, s_off, misfit[f"noise_misfit_{n}"] = channel_noise(
            folder, f"noise{tag}_on.txt", f"noise{tag}_off.txt", gm, temp_c, n, band_hz)
        p.update(noise)
        if n == 1:
            p["rl1"] = thermal_r("RL1", s_off, temp_c)
        else:
            check_agree("RL2's noise", thermal_r("RL2", s_off, temp_c), p2["rl2"])
    _, s_pk = noise_spectrum(os.path.join(folder, "noise_pk.txt"), band_hz)
    check_agree("RL2 || Rd's noise", thermal_r("pk", s_pk, temp_c),
                p2["rl2"] * p2["rd"] / (p2["rl2"] + p2["rd"]))
    positive(p, ("gamma1", "gamma2", "rl1"))
    if not 1 / p["rl1"] < p1["go1"]:
        raise FitError(f"RL1's noise gives {p['rl1']:.4g} ohm, below 1/go1 = {1 / p1['go1']:.4g}")
    return p, misfit


def clamp(x, lo, hi):
    """The model's clamped voltage: x/(1 + (x/X)^4)^(1/4), X = lo below 0, hi above."""
    r = x / np.where(x < 0, lo, hi)
    return x / (1 + r ** 4) ** 0.25


def wide_fit(x, y, i, a, span):
    """The terms b_jk (BEYOND) that, with the Taylor terms a_jk held, fit i(x, y) over the wide
    grid in the clamped voltages u, v; returns ({name: value} of b_jk and the four clamps, rms
    residual / span of i). The grid must hold the bias point (its current is subtracted)."""
    x, y, i = (np.asarray(v, dtype=float) for v in (x, y, i))
    at = np.flatnonzero((np.abs(x) < 1e-9) & (np.abs(y) < 1e-9))
    if at.size != 1:
        raise FitError("the wide DC grid does not hold the bias point once")
    (x0, x1, _), (y0, y1, _) = span
    if not (x.min() <= x0 + 1e-9 and x.max() >= x1 - 1e-9
            and y.min() <= y0 + 1e-9 and y.max() >= y1 - 1e-9):
        raise FitError("the wide DC grid does not reach its span")
    lim = {"xlo": -CLAMP * x0, "xhi": CLAMP * x1, "ylo": -CLAMP * y0, "yhi": CLAMP * y1}
    u = clamp(x, lim["xlo"], lim["xhi"])
    v = clamp(y, lim["ylo"], lim["yhi"])
    rest = i - i[at[0]] - sum(c * u ** j * v ** k for (j, k), c in a.items())
    sx, sy = max(-x0, x1), max(-y0, y1)
    m = np.column_stack([(u / sx) ** j * (v / sy) ** k for j, k in BEYOND])
    coef, _, rank, _ = np.linalg.lstsq(m, rest, rcond=None)
    if rank < len(BEYOND):
        raise FitError(f"the wide DC grid cannot fix the terms past the bias (rank {rank})")
    span_i = np.ptp(i)
    rms = float(np.sqrt(np.mean((rest - m @ coef) ** 2)) / span_i)
    if rms > MAX_WIDE_RMS:
        raise FitError(f"the wide fit misses the DC current by {rms:.2e} of its span "
                       f"(at most {MAX_WIDE_RMS:g})")
    out = {f"b{j}{k}": c / (sx ** j * sy ** k) for (j, k), c in zip(BEYOND, coef)}
    return {**out, **lim}, rms


def fit_wide(folder, bias, stage, params):
    """Stage 1's or 2's terms past the bias, from model/swing.sp's grid (wide1.txt, wide2.txt)."""
    path = os.path.join(folder, f"wide{stage}.txt")
    d = read_columns(path)
    x = column(d, f"v(g{stage})", path) - bias[f"vg{stage}"]
    y = column(d, f"v(d{stage})", path) - bias[f"vd{stage}"]
    i = -column(d, f"i(Vd{stage})", path)
    if stage == "2":
        i = i - column(d, "i(Vpk)", path)
    a = {(1, 0): params[f"gm{stage}"], (0, 1): params[f"go{stage}"]}
    a.update({(j, k): params[f"a{j}{k}_{stage}"] for j, k in TERMS[2:]})
    b, rms = wide_fit(x, y, i, a, WIDE[stage])
    return {(f"{k}_{stage}" if k.startswith("b") else f"{k}{stage}"): v for k, v in b.items()}, rms


def fit(folder, temp_c, band_hz=NOISE_BAND_HZ):
    """Every parameter of blolad_amp, in the module's order, and the two fits' residuals; the
    block simulations' AC and noise runs span band_hz (the band that the model serves)."""
    bias = read_bias(os.path.join(folder, "bias.inc"))
    p1, rms1 = fit_stage1(folder, bias)
    p2, rms2 = fit_stage2(folder, bias)
    pn, misfit = fit_noise(folder, p1, p2, temp_c, band_hz)
    w1, wrms1 = fit_wide(folder, bias, "1", p1)
    w2, wrms2 = fit_wide(folder, bias, "2", p2)
    params = {**p1, **w1, **p2, **w2, **pn}
    for k, v in params.items():
        if not math.isfinite(v):
            raise FitError(f"{k} is not finite")
    return params, {"fit_rms_1": rms1, "fit_rms_2": rms2, "wide_rms_1": wrms1,
                    "wide_rms_2": wrms2, **misfit}


def model_card(name, params):
    """The .model card of blolad_amp with these parameters."""
    lines = [f".model {name} {MODULE}"]
    lines += [f"+ {k}={v:.12g}" for k, v in params.items()]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: fit.py FOLDER TEMP_C\n")
        return 2
    folder = argv[0]
    try:
        temp_c = float(argv[1])
        params, extra = fit(folder, temp_c)
    except ValueError:
        sys.stderr.write(f"fit.py: TEMP_C {argv[1]!r} is not a number\n")
        return 2
    except FitError as err:
        sys.stderr.write(f"fit.py: {err}\n")
        return 1
    with open(os.path.join(folder, "params.inc"), "w", encoding="ascii") as fh:
        fh.write(model_card("amp", params))
    for k, v in {**params, **extra}.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
