"""Readers of what ngspice and the posts write: wrdata files and printed figures."""

import math
import os
import re
import sys

import numpy as np


PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?|nan|inf|-inf)\b", re.M)


class MeasureError(Exception):
    """The input cannot give a trustworthy figure."""


def read_table(path, min_rows=1, rising=True):
    """(header, rows): the vector names of the first line and a float array, one row a line.

    The file must end in a newline; every line must hold one finite number per header field; the
    scale (first column) must rise strictly unless rising is False (a nested DC sweep repeats it).
    A blank line, a numeric first line or fewer than min_rows rows is an error.
    """
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from err
    if not text:
        raise MeasureError(f"{path}: empty")
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: does not end in a newline (cut short?)")
    lines = text.splitlines()
    header = lines[0].split()
    if not header or any(_is_number(name) for name in header):
        raise MeasureError(f"{path}: the first line is not a header of vector names")
    if len(header) < 2:
        raise MeasureError(f"{path}: header {header} needs a scale and a vector")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        rows.append(number_row(fields, f"{path}:{number}", line.strip()))
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows of data, fewer than {min_rows}")
    data = np.array(rows, dtype=float)
    if rising and np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the scale {header[0]} does not rise strictly")
    return header, data


def number_row(fields, where, text):
    """The fields of one data line as finite floats; where and text name the line in an error."""
    try:
        row = [float(f) for f in fields]
    except ValueError:
        raise MeasureError(f"{where}: not a number in {text!r}") from None
    if not all(math.isfinite(v) for v in row):
        raise MeasureError(f"{where}: non-finite value in {text!r}")
    return row


def printed_figures(path):
    """{name: value} of the 'name = number' lines of a log (a .meas line may run on after it)."""
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as err:
        raise MeasureError(f"cannot read {path}: {err}") from err
    return {name: float(value) for name, value in PRINTED.findall(text)}


def read_columns(path, min_rows=2):
    """{name: values} of a file of real vectors, the scale first; names must be distinct."""
    header, data = read_table(path, min_rows)
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: header {header} repeats a name (complex vectors?)")
    return {name: data[:, i] for i, name in enumerate(header)}


def read_vectors(path, scale, names, is_complex=False, min_rows=1):
    """(scale values, {name: values}) of a file whose header is exactly scale, then each name
    (twice when complex: real part, imaginary part)."""
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: the vectors asked for, {list(names)}, repeat a name")
    header, data = read_table(path, min_rows)
    per = 2 if is_complex else 1
    expected = [scale] + [n for n in names for _ in range(per)]
    if header != expected:
        raise MeasureError(f"{path}: header {header} is not {expected}")
    values = {}
    for i, name in enumerate(names):
        if is_complex:
            values[name] = data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i]
        else:
            values[name] = data[:, 1 + i]
    return data[:, 0], values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def run_post(prog, measure, argv, fmt=".9g"):
    """A post's command line: print 'name = value' for each figure that measure(DIR) returns.

    DIR is argv[1], or $SIGNOFF_DIR; a usage slip exits 2, a failed or non-finite measurement 1,
    with no figure printed."""
    if len(argv) > 2 or (len(argv) == 2 and argv[1].startswith("-")):
        print(f"usage: python3 tools/{prog}.py [DIR]", file=sys.stderr)
        return 2
    directory = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not directory:
        print(f"{prog}: error: no DIR given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        out = list(measure(directory))
        for name, value in out:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        return 1
    for name, value in out:
        print(f"{name} = {value:{fmt}}")
    return 0
