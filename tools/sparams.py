#!/usr/bin/env python3
"""S-parameters and mu of benches/sparams.sp, as "name = number" lines."""

import os
import sys

import numpy as np

from wrdata import MeasureError, read_vectors, run_post

BAND_HZ = (0.8e9, 2.5e9)
SPAN_HZ = (10e6, 20e9)
SPOT_HZ = {"0g8": 0.8e9, "1g6": 1.6e9, "2g5": 2.5e9}
# Above 100 MHz, where mu was budgeted at 1.05 or more; informative, beside mu_min.
HIGH_HZ = (100e6, 20e9)
FREQ_RTOL = 1e-6          # a grid point within this relative distance is the point asked for
MAX_STEP_RATIO = 1.1      # largest ratio of neighbouring frequencies that still covers a range
DB_FLOOR = -300.0         # dB reading of an exact zero (a perfect match or isolation)
PORT_COLUMNS = ("v(e1)", "v(e2)", "v(p1)", "v(p2)")
RUN_FILES = {
    1: ("port1_wide.txt", "port1_band.txt"),
    2: ("port2_wide.txt", "port2_band.txt"),
}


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

def driven_emf(values, driven, other, path):
    """The driven port's EMF; the other port's must be zero (ended in its 50 ohm only)."""
    e_on, e_off = values[driven], values[other]
    if np.any(np.abs(e_on) == 0):
        raise MeasurementError(f"{path}: {driven} is zero at some point (port not driven)")
    if np.any(np.abs(e_off) > 1e-9 * np.abs(e_on)):
        raise MeasurementError(f"{path}: {other} is not zero (both ports driven)")
    return e_on


def read_run(directory, port):
    """Read and merge one run's sweeps: (freq, {column: complex values})."""
    sweeps = [read_wrdata(os.path.join(directory, name), PORT_COLUMNS, True)
              for name in RUN_FILES[port]]
    return merge_sweeps(sweeps)


def s_parameters(directory):
    """(freq, s11, s12, s21, s22) from the two runs in directory."""
    f1, run1 = read_run(directory, 1)
    f2, run2 = read_run(directory, 2)
    if len(f1) != len(f2) or np.any(np.abs(f1 - f2) > FREQ_RTOL * f1):
        raise MeasurementError("the two runs are not on the same frequency grid")
    e1 = driven_emf(run1, "v(e1)", "v(e2)", "run 1")
    e2 = driven_emf(run2, "v(e2)", "v(e1)", "run 2")
    s11 = reflection(run1["v(p1)"], e1)
    s21 = transmission(run1["v(p2)"], e1)
    s22 = reflection(run2["v(p2)"], e2)
    s12 = transmission(run2["v(p1)"], e2)
    return f1, s11, s12, s21, s22


def figures(freq, s11, s12, s21, s22):
    """The bench's figures, in print order, as (name, value) pairs."""
    check_covers(freq, *BAND_HZ, "band")
    check_covers(freq, *SPAN_HZ, "span")
    for f0 in SPOT_HZ.values():
        value_at(freq, freq, f0)
    band = span_mask(freq, *BAND_HZ)
    span = span_mask(freq, *SPAN_HZ)
    s21_db, s11_db, s22_db = db(s21), db(s11), db(s22)
    mu = mu_factor(s11, s12, s21, s22)
    i_mu = np.flatnonzero(span)[np.argmin(mu[span])]
    high = span_mask(freq, *HIGH_HZ)
    i_high = np.flatnonzero(high)[np.argmin(mu[high])]
    out = [
        ("s21_min_db", float(np.min(s21_db[band]))),     # band edges included
        ("s11_max_db", float(np.max(s11_db[band]))),
        ("mu_min", float(mu[i_mu])),                     # 10 MHz to 20 GHz
    ]
    out += [(f"s21_{tag}_db", float(value_at(freq, s21_db, f0))) for tag, f0 in SPOT_HZ.items()]
    out += [
        ("s22_max_db", float(np.max(s22_db[band]))),
        ("mu_min_ghz", float(freq[i_mu] / 1e9)),         # where mu_min falls
        ("mu_min_above_100m", float(mu[i_high])),
    ]
    for name, value in out:
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return out


def main(argv):
    return run_post("sparams", lambda directory: figures(*s_parameters(directory)), argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
