#!/usr/bin/env python3
"""Touchstone 1.1 two-port files: written from a sparams run folder, read back strictly."""

import math
import os
import re
import sys

import numpy as np

from sparams import BANDS, db, read_band, s_parameters, value_at
from wrdata import MeasureError, number_row, printed_figures

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
CHECK_DB = 1e-3        # the file and the bench's printed S21 agree within this


def write_s2p(path, freq, s11, s12, s21, s22, comments=(), z0=50.0):
    """'! ' comment lines, '# Hz S RI R z0', then f and S11 S21 S12 S22 as real, imaginary
    (nine significant digits)."""
    lines = [f"! {c}" for c in comments] + [f"# Hz S RI R {z0:g}"]
    for i, f in enumerate(freq):
        pairs = [s[i] for s in (s11, s21, s12, s22)]
        lines.append(f"{f:.11e} " + " ".join(f"{p.real: .8e} {p.imag: .8e}" for p in pairs))
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def _pair(a, b, fmt):
    if fmt == "ri":
        return complex(a, b)
    mag = a if fmt == "ma" else 10.0 ** (a / 20.0)
    return mag * complex(math.cos(math.radians(b)), math.sin(math.radians(b)))


def read_s2p(path):
    """(freq in Hz, s11, s12, s21, s22, z0) of a two-port file; any unreadable line is an error.

    One option line before the data (frequency unit, S, RI/MA/DB, R z0); nine finite numbers a
    data line; frequency rising strictly (so a noise block, which restarts it, is refused).
    """
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from err
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: does not end in a newline (cut short?)")
    option, rows = None, []
    for number, line in enumerate(text.splitlines(), start=1):
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        where = f"{path}:{number}"
        if body.startswith("#"):
            if option is not None or rows:
                raise MeasureError(f"{where}: a second option line, or one after the data")
            words = body[1:].lower().split()
            match = re.fullmatch(r"(hz|khz|mhz|ghz) s (ri|ma|db) r (\S+)", " ".join(words))
            if not match:
                raise MeasureError(f"{where}: option line {body!r} is not 'UNIT S RI|MA|DB R Z0'")
            try:
                z0 = float(match.group(3))
            except ValueError:
                raise MeasureError(f"{where}: reference {match.group(3)!r}: not a number") from None
            if not (math.isfinite(z0) and z0 > 0):
                raise MeasureError(f"{where}: reference {z0:g} ohm")
            option = (UNITS[match.group(1)], match.group(2), z0)
            continue
        if option is None:
            raise MeasureError(f"{where}: data before the option line")
        fields = body.split()
        if len(fields) != 9:
            raise MeasureError(f"{where}: {len(fields)} numbers, a two-port line has 9")
        rows.append(number_row(fields, where, body))
    if not rows:
        raise MeasureError(f"{path}: no data lines")
    unit, fmt, z0 = option
    data = np.array(rows)
    freq = data[:, 0] * unit
    if freq[0] < 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{path}: frequency is not rising strictly (a noise block?)")
    s = [np.array([_pair(r[1 + 2 * k], r[2 + 2 * k], fmt) for r in rows]) for k in range(4)]
    s11, s21, s12, s22 = s
    return freq, s11, s12, s21, s22, z0


def main(argv):
    """touchstone.py RUNDIR OUT.s2p [COMMENT...]: write the run's two-port of the band it selected
    (port 1 its input, the other input ended in 50 ohm), read the file back, and check its S21 at
    the band's spot frequencies against the bench's RUNDIR/post.log."""
    if len(argv) < 3 or argv[1].startswith("-"):
        print("usage: python3 tools/touchstone.py RUNDIR OUT.s2p [COMMENT...]", file=sys.stderr)
        return 2
    run, out, comments = argv[1], argv[2], argv[3:]
    try:
        band = read_band(run)
        freq, s11, s12, s21, s22 = s_parameters(run, band)
        write_s2p(out, freq, s11, s12, s21, s22, comments)
        back = read_s2p(out)
        for a, b in zip((freq, s11, s12, s21, s22), back):
            if len(a) != len(b) or not np.allclose(a, b, rtol=1e-8, atol=0):
                raise MeasureError(f"{out}: does not read back as written")
        printed = printed_figures(os.path.join(run, "post.log"))
        for tag, f0 in BANDS[band]["spots"].items():
            name = f"s21{BANDS[band]['suffix']}_{tag}_db"
            if name not in printed:
                raise MeasureError(f"{run}/post.log: no {name}")
            value = float(value_at(back[0], db(back[3]), f0))
            if abs(value - printed[name]) > CHECK_DB:
                raise MeasureError(f"{out}: {name} {value:.4f}, the bench gave {printed[name]:.4f}")
            print(f"{name} = {value:.4f}")
    except MeasureError as err:
        print(f"touchstone: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
