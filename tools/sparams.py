#!/usr/bin/env python3
"""S-parameters and mu of benches/sparams.sp, as "name = number" lines."""

import os
import sys

import numpy as np

from wrdata import MeasureError, read_vectors, run_post

BAND_HZ = (0.8e9, 2.5e9)
LOW_HZ = (0.4e9, 0.8e9)   # the low band, band = 1
SPAN_HZ = (10e6, 20e9)
SPOT_HZ = {"0g8": 0.8e9, "1g6": 1.6e9, "2g5": 2.5e9}
LOW_SPOT_HZ = {"0g4": 0.4e9, "0g6": 0.6e9, "0g8": 0.8e9}
# Above 100 MHz, where mu was budgeted at 1.05 or more; informative, beside mu_min.
HIGH_HZ = (100e6, 20e9)
FREQ_RTOL = 1e-6          # a grid point within this relative distance is the point asked for
MAX_STEP_RATIO = 1.1      # largest ratio of neighbouring frequencies that still covers a range
DB_FLOOR = -300.0         # dB reading of an exact zero (a perfect match or isolation)
# Ports of benches/sparams.sp: 1 rfin, 2 rfout, 3 rfin_lb.
PORTS = (1, 2, 3)
OUTPUT = 2
PORT_COLUMNS = ("v(e1)", "v(e2)", "v(e3)", "v(p1)", "v(p2)", "v(p3)")
RUN_FILES = {k: (f"port{k}_wide.txt", f"port{k}_low.txt", f"port{k}_band.txt") for k in PORTS}
BAND_FILE = "band.txt"
# For each band: its grid, its spot frequencies, the selected input, the deselected one, and the
# suffix its figures carry (the main band's names are the locked rows').
BANDS = {0: dict(hz=BAND_HZ, spots=SPOT_HZ, selected=1, deselected=3, suffix=""),
         1: dict(hz=LOW_HZ, spots=LOW_SPOT_HZ, selected=3, deselected=1, suffix="_lb")}
# Reflection of the deselected input's ends beside its 50 ohm: open and short.
END_GAMMAS = {"open": 1.0, "short": -1.0}


MeasurementError = MeasureError    # the name the posts and tests know


# ---- reading ngspice wrdata files ----

def read_wrdata(path, names, is_complex):
    """(freq, {name: values}) of a wrdata file whose header is 'frequency' and names
    (tools/wrdata.py); frequency must be positive."""
    freq, values = read_vectors(path, "frequency", names, is_complex)
    if freq[0] <= 0:
        raise MeasurementError(f"{path}: frequency is not positive")
    return freq, values


def merge_sweeps(sweeps):
    """Merge several (freq, {name: values}) sweeps into one grid sorted by frequency.

    A frequency met in more than one sweep (within FREQ_RTOL) is kept once, from the first sweep.
    """
    freq = np.concatenate([s[0] for s in sweeps])
    names = list(sweeps[0][1])
    values = {n: np.concatenate([s[1][n] for s in sweeps]) for n in names}
    order = np.argsort(freq, kind="stable")
    freq = freq[order]
    values = {n: v[order] for n, v in values.items()}
    keep = np.ones(len(freq), dtype=bool)
    keep[1:] = np.diff(freq) > FREQ_RTOL * freq[1:]
    return freq[keep], {n: v[keep] for n, v in values.items()}


# ---- frequency grid ----

def span_mask(freq, lo, hi):
    """Points from lo to hi, both edges included (to FREQ_RTOL)."""
    return (freq >= lo * (1 - FREQ_RTOL)) & (freq <= hi * (1 + FREQ_RTOL))


def check_covers(freq, lo, hi, what):
    """The grid must hold lo and hi as points and have no gap wider than MAX_STEP_RATIO."""
    for edge in (lo, hi):
        if not np.any(np.abs(freq - edge) <= FREQ_RTOL * edge):
            raise MeasurementError(f"{what}: no point at {edge / 1e9:g} GHz")
    inside = freq[span_mask(freq, lo, hi)]
    if len(inside) < 2 or np.max(inside[1:] / inside[:-1]) > MAX_STEP_RATIO:
        raise MeasurementError(
            f"{what}: grid from {lo / 1e9:g} to {hi / 1e9:g} GHz has a gap over {MAX_STEP_RATIO}x")


def value_at(freq, values, f0):
    """The value at the grid point f0; an error if f0 is not a point."""
    hits = np.flatnonzero(np.abs(freq - f0) <= FREQ_RTOL * f0)
    if len(hits) != 1:
        raise MeasurementError(f"no single point at {f0 / 1e9:g} GHz")
    return values[hits[0]]


# ---- the equations ----

def reflection(v_port, emf):
    """S_kk = 2*V_k/E_k - 1: reflection at the driven port k (equal 50-ohm ports)."""
    return 2.0 * v_port / emf - 1.0


def transmission(v_port, emf):
    """S_jk = 2*V_j/E_k: transmission to the ended port j from the driven port k."""
    return 2.0 * v_port / emf


def delta(s11, s12, s21, s22):
    """Determinant of the S matrix, Delta = S11*S22 - S12*S21."""
    return s11 * s22 - s12 * s21


def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - Delta*conj(S11)| + |S12*S21|)."""
    d = delta(s11, s12, s21, s22)
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - d * np.conj(s11)) + np.abs(s12 * s21))


def db(s):
    """Magnitude in dB, 20*log10|s|; an exact zero reads as the floor DB_FLOOR (-300 dB)."""
    return 20.0 * np.log10(np.maximum(np.abs(s), 10.0 ** (DB_FLOOR / 20.0)))


# ---- from bench files to S-parameters and figures ----

def driven_emf(values, driven, path):
    """The driven port's EMF; every other port's must be zero (ended in its 50 ohm only)."""
    e_on = values[f"v(e{driven})"]
    if np.any(np.abs(e_on) == 0):
        raise MeasurementError(f"{path}: v(e{driven}) is zero at some point (port not driven)")
    for k in PORTS:
        if k != driven and np.any(np.abs(values[f"v(e{k})"]) > 1e-9 * np.abs(e_on)):
            raise MeasurementError(f"{path}: v(e{k}) is not zero (two ports driven)")
    return e_on


def read_run(directory, port):
    """Read and merge one run's sweeps: (freq, {column: complex values})."""
    sweeps = [read_wrdata(os.path.join(directory, name), PORT_COLUMNS, True)
              for name in RUN_FILES[port]]
    return merge_sweeps(sweeps)


def s_matrix(directory):
    """(freq, S): S[n, j - 1, k - 1] = S_jk at freq[n], from the three runs in directory."""
    runs = {k: read_run(directory, k) for k in PORTS}
    freq = runs[1][0]
    s = np.zeros((len(freq), len(PORTS), len(PORTS)), dtype=complex)
    for k, (f, values) in runs.items():
        if len(f) != len(freq) or np.any(np.abs(f - freq) > FREQ_RTOL * freq):
            raise MeasurementError("the runs are not on the same frequency grid")
        e = driven_emf(values, k, f"run {k}")
        for j in PORTS:
            v = values[f"v(p{j})"]
            s[:, j - 1, k - 1] = reflection(v, e) if j == k else transmission(v, e)
    return freq, s


def two_port(s, port_in, port_out=OUTPUT):
    """(s11, s12, s21, s22) between port_in and port_out, the third port ended in 50 ohm."""
    i, o = port_in - 1, port_out - 1
    return s[:, i, i], s[:, i, o], s[:, o, i], s[:, o, o]


def ended(s, port, gamma):
    """The three-port with port ended in a reflection gamma instead of 50 ohm, as a full matrix
    whose row and column of that port are zero: S' = S_aa + S_ap gamma S_pa / (1 - gamma S_pp)."""
    p = port - 1
    s_pp = s[:, p, p]
    if np.any(np.abs(1.0 - gamma * s_pp) < 1e-12):
        raise MeasurementError(f"port {port} ended in {gamma:g} resonates (1 - gamma S_pp = 0)")
    out = s + gamma * s[:, :, p:p + 1] * s[:, p:p + 1, :] / (1.0 - gamma * s_pp)[:, None, None]
    out[:, p, :] = 0.0
    out[:, :, p] = 0.0
    return out


def s_parameters(directory, band=0):
    """(freq, s11, s12, s21, s22) of the selected band's input and rfout, the other input ended
    in 50 ohm."""
    freq, s = s_matrix(directory)
    return (freq, *two_port(s, BANDS[band]["selected"]))


def read_band(directory):
    """The band the run selected (band.txt, written by the deck): 0 or 1."""
    path = os.path.join(directory, BAND_FILE)
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read().strip()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{path}: '{text}' is not a band") from None
    if value not in (0.0, 1.0):
        raise MeasurementError(f"{path}: band {text} is neither 0 nor 1")
    return int(value)


def two_port_figures(freq, s11, s12, s21, s22, band_hz, spots, suffix):
    """The selected band's S21, S11, S22 and mu figures, as (name, value) pairs."""
    check_covers(freq, *band_hz, "band")
    check_covers(freq, *SPAN_HZ, "span")
    for f0 in spots.values():
        value_at(freq, freq, f0)
    band = span_mask(freq, *band_hz)
    span = span_mask(freq, *SPAN_HZ)
    s21_db, s11_db, s22_db = db(s21), db(s11), db(s22)
    mu = mu_factor(s11, s12, s21, s22)
    i_mu = np.flatnonzero(span)[np.argmin(mu[span])]
    high = span_mask(freq, *HIGH_HZ)
    i_high = np.flatnonzero(high)[np.argmin(mu[high])]
    x = suffix
    out = [
        (f"s21{x}_min_db", float(np.min(s21_db[band]))),     # band edges included
        (f"s11{x}_max_db", float(np.max(s11_db[band]))),
        (f"mu{x}_min", float(mu[i_mu])),                     # 10 MHz to 20 GHz
    ]
    out += [(f"s21{x}_{tag}_db", float(value_at(freq, s21_db, f0))) for tag, f0 in spots.items()]
    out += [
        (f"s22{x}_max_db", float(np.max(s22_db[band]))),
        (f"mu{x}_min_ghz", float(freq[i_mu] / 1e9)),         # where mu_min falls
        (f"mu{x}_min_above_100m", float(mu[i_high])),
    ]
    return out


def figures(freq, s11, s12, s21, s22):
    """The main band's two-port figures, in print order, as (name, value) pairs."""
    out = two_port_figures(freq, s11, s12, s21, s22, BAND_HZ, SPOT_HZ, "")
    for name, value in out:
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return out


def band_figures(freq, s, band):
    """Every figure of a run that selected band: the two-port's; isolation_db, the least margin
    over the band of S21 from the selected input above that from the deselected one; and, with
    the deselected input open or shorted, the worse S21, S11 and mu of the two ends (_os)."""
    b = BANDS[band]
    x = b["suffix"]
    out = two_port_figures(freq, *two_port(s, b["selected"]), b["hz"], b["spots"], x)
    inband = span_mask(freq, *b["hz"])
    margin = db(s[:, OUTPUT - 1, b["selected"] - 1]) - db(s[:, OUTPUT - 1, b["deselected"] - 1])
    out.append((f"isolation{x}_db", float(np.min(margin[inband]))))
    ends = [dict(two_port_figures(freq, *two_port(ended(s, b["deselected"], g), b["selected"]),
                                  b["hz"], b["spots"], x)) for g in END_GAMMAS.values()]
    out += [(f"s21{x}_min_os_db", min(e[f"s21{x}_min_db"] for e in ends)),
            (f"s11{x}_max_os_db", max(e[f"s11{x}_max_db"] for e in ends)),
            (f"mu{x}_min_os", min(e[f"mu{x}_min"] for e in ends))]
    for name, value in out:
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return out


def bench_figures(directory):
    """The bench's figures for the band its deck selected."""
    return band_figures(*s_matrix(directory), read_band(directory))


def main(argv):
    return run_post("sparams", bench_figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
