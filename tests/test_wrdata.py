"""Tests of tools/wrdata.py: files that ngspice itself writes (AC, complex; transient, real), known
tables, and every bad input (garbled, nan, short row, missing header, falling scale, cut, blank)."""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
NGSPICE = shutil.which("ngspice")

GOOD = (" frequency   v(a)   v(a)   v(b)   v(b)\n"
        " 1.0e6  0.5  -0.25  1.0  0.0\n"
        " 2.0e6  0.25  0.5  -1.0  2.0\n")


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_complex_vectors_known(tmp_path):
    freq, values = wrdata.read_vectors(write(tmp_path, GOOD), "frequency", ("v(a)", "v(b)"), True)
    assert list(freq) == [1e6, 2e6]
    assert np.array_equal(values["v(a)"], [0.5 - 0.25j, 0.25 + 0.5j])
    assert np.array_equal(values["v(b)"], [1.0, -1.0 + 2.0j])


def test_real_columns_known(tmp_path):
    path = write(tmp_path, " time v(x) v(y)\n 0 1 2\n 1e-9 3 -4e-3\n")
    cols = wrdata.read_columns(path)
    assert list(cols) == ["time", "v(x)", "v(y)"]
    assert np.array_equal(cols["v(y)"], [2, -4e-3])


@pytest.mark.parametrize("case,words", [
    ("spectrum_garbled.txt", "not a number"),
    ("spectrum_nan.txt", "non-finite"),
    ("spectrum_short_row.txt", "fields"),
    ("spectrum_no_header.txt", "header"),
    ("spectrum_time_back.txt", "rise"),
])
def test_bad_cases_fail(case, words):
    with pytest.raises(MeasureError, match=words):
        wrdata.read_table(CASES / case)
    with pytest.raises(MeasureError, match=words):
        wrdata.read_columns(CASES / case)


@pytest.mark.parametrize("text,words", [
    ("", "empty"),
    (GOOD[:-3], "newline"),                                   # cut inside the last line
    (GOOD.splitlines(True)[0], "fewer than 1"),               # header only
    (GOOD.replace("\n 2.0e6", "\n\n 2.0e6"), "fields"),       # a blank line
    (GOOD.replace("0.25  0.5", "0.25  inf"), "non-finite"),
    (GOOD.replace("-1.0", "-1.0 7"), "fields"),               # a long row
    (" frequency\n 1\n 2\n", "needs a scale"),
])
def test_bad_tables_fail(tmp_path, text, words):
    with pytest.raises(MeasureError, match=words):
        wrdata.read_table(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        wrdata.read_table(tmp_path / "absent.txt")


def test_not_ascii_fails(tmp_path):
    path = tmp_path / "data.txt"
    path.write_bytes(GOOD.encode().replace(b"0.5", b"0\xb55", 1))
    with pytest.raises(MeasureError, match="cannot read"):
        wrdata.read_table(path)


@pytest.mark.parametrize("names,is_complex", [
    (("v(a)", "v(c)"), True),          # another vector
    (("v(b)", "v(a)"), True),          # another order
])
def test_wrong_header_fails(tmp_path, names, is_complex):
    with pytest.raises(MeasureError, match="header"):
        wrdata.read_vectors(write(tmp_path, GOOD), "frequency", names, is_complex)


def test_complex_read_as_real_fails(tmp_path):
    with pytest.raises(MeasureError, match="repeat"):
        wrdata.read_vectors(write(tmp_path, GOOD), "frequency", ("v(a)", "v(a)", "v(b)", "v(b)"))
    with pytest.raises(MeasureError, match="header"):
        wrdata.read_vectors(write(tmp_path, GOOD), "frequency", ("v(a)", "v(b)"))


def test_wrong_scale_fails(tmp_path):
    with pytest.raises(MeasureError, match="header"):
        wrdata.read_vectors(write(tmp_path, GOOD), "time", ("v(a)", "v(b)"), True)


def test_repeated_names_fail_as_real_columns(tmp_path):
    with pytest.raises(MeasureError, match="repeats"):
        wrdata.read_columns(write(tmp_path, GOOD))


def test_too_few_rows_for_columns(tmp_path):
    with pytest.raises(MeasureError, match="fewer than 2"):
        wrdata.read_columns(write(tmp_path, " time v(x)\n 0 1\n"))


# ---- files written by ngspice ----

DECK = """* wrdata formats: an RC low-pass, AC and transient
V1 in 0 dc 0 ac 1 pulse(0 1 1n 1p 1p 1 2)
R1 in out 1k
C1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
ac lin 5 1meg 1g
wrdata ac.txt v(in) v(out)
tran 10p 5n
wrdata tran.txt v(in) v(out)
.endc
.end
"""


def test_ngspice_files(tmp_path):
    assert NGSPICE, "ngspice is not on PATH"
    (tmp_path / "deck.sp").write_text(DECK)
    res = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120, check=False)
    assert res.returncode == 0, res.stdout + res.stderr
    freq, ac = wrdata.read_vectors(tmp_path / "ac.txt", "frequency", ("v(in)", "v(out)"), True)
    assert np.allclose(freq, np.linspace(1e6, 1e9, 5))
    want = 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-12)
    assert np.allclose(ac["v(out)"] / ac["v(in)"], want, rtol=1e-9)
    tran = wrdata.read_columns(tmp_path / "tran.txt")
    assert list(tran) == ["time", "v(in)", "v(out)"]
    t, vout = tran["time"], tran["v(out)"]
    late = t > 4e-9
    assert np.allclose(vout[late], 1 - np.exp(-(t[late] - 1e-9) / 1e-9), atol=2e-3)


def test_a_repeating_scale_reads_only_when_allowed(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text(" v-sweep v(g1)\n 0.0 1.0\n 0.1 1.1\n 0.0 1.2\n")
    with pytest.raises(wrdata.MeasureError):
        wrdata.read_table(str(path))
    header, data = wrdata.read_table(str(path), rising=False)
    assert header == ["v-sweep", "v(g1)"] and data.shape == (3, 2)
