"""Tests of tools/sparams.py: known answers, worst-point picks both ways, bad inputs, and a
cross-check of benches/sparams.sp plus tools/sparams.py against ngspice's own .sp analysis."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sparams  # noqa: E402

CASES = ROOT / "tests" / "cases"
# The bench's grids: a log sweep, 100 points a decade from 10 MHz, ending on 20 GHz, the low band
# in 5 MHz steps and the main band in 10 MHz steps.
WIDE = np.append(1e7 * 10 ** (np.arange(331) / 100), 2e10)
LOW = 0.4e9 + 5e6 * np.arange(81)
BAND = 0.8e9 + 1e7 * np.arange(171)


# ---- synthetic bench files ----

def write_wrdata(path, freq, names, columns, is_complex=True):
    """Write a file as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    per = 2 if is_complex else 1
    header = ["frequency"] + [n for n in names for _ in range(per)]
    lines = [" " + "  ".join(f"{h:<18}" for h in header)]
    for i, f in enumerate(freq):
        fields = [f]
        for col in columns:
            v = np.broadcast_to(col, freq.shape)[i]
            fields += [v.real, v.imag] if is_complex else [v]
        lines.append(" " + "  ".join(f"{x: .12e}" for x in fields))
    Path(path).write_text("\n".join(lines) + "\n")


def three_port(smatrix):
    """The bench's three-port from a two-port smatrix(f) -> (s11, s12, s21, s22) of rfin and
    rfout, with rfin_lb (port 3) matched and isolated."""
    def s3(f):
        s11, s12, s21, s22 = (np.broadcast_to(np.asarray(x, complex), f.shape) for x in smatrix(f))
        s = np.zeros(f.shape + (3, 3), complex)
        s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = s11, s12, s21, s22
        return s
    return s3


def write_bench(directory, smatrix=None, emf=1.0, grids=(WIDE, LOW, BAND), band=0, s3=None):
    """Write the bench's files for a two-port smatrix(f) -> (s11, s12, s21, s22) between rfin and
    rfout, or a three-port s3(f) -> S[f, j, k] (ports rfin, rfout, rfin_lb), and band.txt.

    Run k drives port k with EMF emf behind 50 ohm: V_j = E*(delta_jk + S_jk)/2.
    """
    s3 = s3 or three_port(smatrix)
    for port, files in sparams.RUN_FILES.items():
        for grid, name in zip(grids, files):
            s = s3(grid)
            e = np.full(grid.shape, emf, complex)
            zero = np.zeros(grid.shape, complex)
            emfs = [e if k == port else zero for k in sparams.PORTS]
            volts = [e * ((j == port) + s[:, j - 1, port - 1]) / 2 for j in sparams.PORTS]
            write_wrdata(Path(directory) / name, grid, sparams.PORT_COLUMNS, emfs + volts)
    (Path(directory) / sparams.BAND_FILE).write_text(f"{band}\n")


def run_cli(directory, capsys):
    """Run the CLI on directory; return (exit code, stdout, stderr)."""
    rc = sparams.main(["sparams.py", str(directory)])
    out = capsys.readouterr()
    return rc, out.out, out.err


def parse_figures(text):
    """{name: value} from 'name = number' lines."""
    figs = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figs[name] = float(value)
    return figs


def figures_of(directory, capsys):
    rc, out, err = run_cli(directory, capsys)
    assert rc == 0, err
    assert err == ""
    return parse_figures(out)


def const(s11, s12, s21, s22):
    return lambda f: (s11, s12, s21, s22)


def polar(mag, deg):
    return mag * np.exp(1j * np.deg2rad(deg))


# ---- (a) known answers ----

def test_matched_thru(tmp_path, capsys):
    write_bench(tmp_path, const(0, 1, 1, 0))
    f, s11, s12, s21, s22 = sparams.s_parameters(tmp_path)
    assert np.allclose(s11, 0, atol=1e-12) and np.allclose(s22, 0, atol=1e-12)
    assert np.allclose(s21, 1, atol=1e-12) and np.allclose(s12, 1, atol=1e-12)
    figs = figures_of(tmp_path, capsys)
    assert figs["s21_min_db"] == pytest.approx(0, abs=1e-6)
    assert figs["s21_1g6_db"] == pytest.approx(0, abs=1e-6)
    assert figs["s11_max_db"] == pytest.approx(sparams.DB_FLOOR)
    assert figs["mu_min"] == pytest.approx(1, abs=1e-9)


def test_resistive_t_section(tmp_path, capsys):
    # 50 ohm in series at port 1, 100 ohm shunt, nothing in series at port 2.
    # Port 1 sees 50 + 100||50 = 83.33 ohm: S11 = 0.25. Port 2 sees 100||(50 + 50) = 50: S22 = 0.
    # V2 = E*(100||50)/(50 + 83.33) = E/4, so S21 = S12 = 0.5.
    # Delta = -0.25; mu = (1 - 0.0625)/(|0 + 0.25*0.25| + 0.25) = 3 (and 2 with the ports swapped).
    write_bench(tmp_path, const(0.25, 0.5, 0.5, 0))
    f, s11, s12, s21, s22 = sparams.s_parameters(tmp_path)
    assert np.allclose(s11, 0.25, atol=1e-10) and np.allclose(s22, 0, atol=1e-10)
    assert np.allclose(s21, 0.5, atol=1e-10) and np.allclose(s12, 0.5, atol=1e-10)
    figs = figures_of(tmp_path, capsys)
    assert figs["s21_min_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figs["s11_max_db"] == pytest.approx(-12.0412, abs=1e-4)
    assert figs["s22_max_db"] == pytest.approx(sparams.DB_FLOOR)
    assert figs["mu_min"] == pytest.approx(3.0, abs=1e-5)


def test_series_resistor(tmp_path, capsys):
    # 50 ohm in series between the ports: S11 = S22 = 50/150, S21 = S12 = 100/150; mu = 1
    # (an open source leaves an open output: the edge of the Smith chart).
    write_bench(tmp_path, const(1 / 3, 2 / 3, 2 / 3, 1 / 3))
    figs = figures_of(tmp_path, capsys)
    assert figs["s21_min_db"] == pytest.approx(20 * np.log10(2 / 3), abs=1e-5)
    assert figs["s11_max_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-5)
    assert figs["s22_max_db"] == pytest.approx(20 * np.log10(1 / 3), abs=1e-5)
    assert figs["mu_min"] == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("emf", [1.0, 0.7 - 0.2j])
def test_unilateral_amplifier(tmp_path, capsys, emf):
    # S12 = 0: mu = (1 - |S11|^2)/(|S22|*(1 - |S11|^2)) = 1/|S22| = 2 (swapped ports: 1/|S11|).
    s11, s22, s21 = polar(0.3, -40), polar(0.5, 30), polar(5, 120)
    write_bench(tmp_path, const(s11, 0, s21, s22), emf=emf)
    f, g11, g12, g21, g22 = sparams.s_parameters(tmp_path)
    # complex values, so a flipped sign of a reflection shows
    assert np.allclose(g11, s11, atol=1e-10) and np.allclose(g22, s22, atol=1e-10)
    assert np.allclose(g21, s21, atol=1e-10) and np.allclose(g12, 0, atol=1e-10)
    figs = figures_of(tmp_path, capsys)
    assert figs["s21_min_db"] == pytest.approx(13.9794, abs=1e-4)
    for tag in ("0g8", "1g6", "2g5"):
        assert figs[f"s21_{tag}_db"] == pytest.approx(13.9794, abs=1e-4)
    assert figs["s11_max_db"] == pytest.approx(-10.4576, abs=1e-4)
    assert figs["s22_max_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figs["mu_min"] == pytest.approx(2.0, abs=1e-5)


def test_equations_directly():
    assert sparams.reflection(0.5, 1.0) == 0
    assert sparams.reflection(0.3, 0.5) == pytest.approx(0.2)
    assert sparams.transmission(0.25, 0.5) == pytest.approx(1.0)
    assert sparams.delta(0.1, 0.2, 3, 0.4) == pytest.approx(0.04 - 0.6)
    assert sparams.db(10) == pytest.approx(20)
    assert sparams.db(0) == sparams.DB_FLOOR
    # mu is not symmetric in the ports: S11 = 0.3, S22 = 0.5, S12 = 0 gives 1/0.5, not 1/0.3
    assert sparams.mu_factor(0.3, 0, 4, 0.5) == pytest.approx(2.0)
    assert sparams.mu_factor(0.5, 0, 4, 0.3) == pytest.approx(1 / 0.3)


# ---- the third port: the deselected input's gain, and that input open or shorted ----

def star(f):
    """Three ports, each through Z0/3 to a common node: matched, S_jk = 1/2 for j != k."""
    s = np.full(f.shape + (3, 3), 0.5, complex)
    for k in range(3):
        s[:, k, k] = 0
    return s


def test_star_ended_open_and_short():
    # Port 3 open: a 2 Z0/3 series resistor between 1 and 2, S11 = 1/4, S21 = 3/4. Shorted: a tee
    # of Z0/3 arms, S11 = -1/4, S21 = 1/4.
    f = np.array([1e9])
    for gamma, s11, s21 in ((1.0, 0.25, 0.75), (-1.0, -0.25, 0.25)):
        s = sparams.ended(star(f), 3, gamma)
        assert s[0, 0, 0] == pytest.approx(s11) and s[0, 1, 0] == pytest.approx(s21)
        assert s[0, 0, 1] == pytest.approx(s21) and s[0, 1, 1] == pytest.approx(s11)
        assert s[0, 2, 0] == 0 and s[0, 0, 2] == 0
    assert np.allclose(sparams.ended(star(f), 3, 0.0)[:, :2, :2], star(f)[:, :2, :2])


@pytest.mark.parametrize("band", [0, 1])
def test_star_figures_either_band(tmp_path, capsys, band):
    # The selected input (rfin in band 0, rfin_lb in band 1) and the deselected one both reach
    # rfout at -6 dB: isolation 0 dB; ended open or shorted the worse S21 is 1/4, S11 -12 dB.
    write_bench(tmp_path, s3=star, band=band)
    figs = figures_of(tmp_path, capsys)
    x = "" if band == 0 else "_lb"
    assert figs[f"s21{x}_min_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figs[f"isolation{x}_db"] == pytest.approx(0, abs=1e-9)
    assert figs[f"s21{x}_min_os_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-6)
    assert figs[f"s11{x}_max_os_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-6)
    spots = ("0g4", "0g6", "0g8") if band else ("0g8", "1g6", "2g5")
    assert all(f"s21{x}_{t}_db" in figs for t in spots)
    assert not any(name.startswith("s21_lb" if band == 0 else "s21_min") for name in figs)


@pytest.mark.parametrize("band, selected, other", [(0, 0, 2), (1, 2, 0)])
def test_isolation_least_margin_either_band(tmp_path, capsys, band, selected, other):
    # S21 from the selected input 10, from the other 0.1*(f/0.6 GHz): least margin at the band's
    # top edge (0.8 or 2.5 GHz), and points outside the band do not count.
    def s3(f):
        s = np.full(f.shape + (3, 3), 0.2, complex)
        s[:, 1, selected] = 10
        s[:, 1, other] = 0.1 * f / 0.6e9
        return s
    write_bench(tmp_path, s3=s3, band=band)
    figs = figures_of(tmp_path, capsys)
    top = 2.5e9 if band == 0 else 0.8e9
    name = "isolation_db" if band == 0 else "isolation_lb_db"
    assert figs[name] == pytest.approx(20 * np.log10(100 * 0.6e9 / top), abs=1e-6)


@pytest.mark.parametrize("text", ["2\n", "low\n", ""])
def test_bad_band_file_fails(tmp_path, capsys, text):
    good_bench(tmp_path)
    (tmp_path / "band.txt").write_text(text)
    assert_fails(tmp_path, capsys)


# ---- (b) the worst point at either end, and nothing from outside the range ----

@pytest.mark.parametrize("slope", [+1, -1])
def test_s21_min_at_either_band_edge(tmp_path, capsys, slope):
    # |S21| = 3*(f/1.6 GHz)^slope: least at 0.8 GHz when rising, at 2.5 GHz when falling, and
    # lower still outside the band, where it must not count.
    write_bench(tmp_path, lambda f: (0.1, 0.01, 3 * (f / 1.6e9) ** slope, 0.1))
    figs = figures_of(tmp_path, capsys)
    edge = 0.8e9 if slope > 0 else 2.5e9
    expect = 20 * np.log10(3 * (edge / 1.6e9) ** slope)
    assert figs["s21_min_db"] == pytest.approx(expect, abs=1e-6)
    assert figs["s21_0g8_db"] == pytest.approx(20 * np.log10(3 * 0.5 ** slope), abs=1e-6)
    assert figs["s21_2g5_db"] == pytest.approx(20 * np.log10(3 * (2.5 / 1.6) ** slope), abs=1e-6)


@pytest.mark.parametrize("slope", [+0.3, -0.3])
def test_s11_and_s22_max_at_either_band_edge(tmp_path, capsys, slope):
    # |S11| = 0.2*(f/1.6 GHz)^slope and |S22| = 0.1*(f/1.6 GHz)^-slope: most at opposite edges;
    # larger still outside the band.
    write_bench(tmp_path, lambda f: (0.2 * (f / 1.6e9) ** slope, 0.01, 3,
                                     0.1 * (f / 1.6e9) ** -slope))
    figs = figures_of(tmp_path, capsys)
    e11, e22 = (2.5e9, 0.8e9) if slope > 0 else (0.8e9, 2.5e9)
    assert figs["s11_max_db"] == pytest.approx(20 * np.log10(0.2 * (e11 / 1.6e9) ** slope),
                                               abs=1e-6)
    assert figs["s22_max_db"] == pytest.approx(20 * np.log10(0.1 * (e22 / 1.6e9) ** -slope),
                                               abs=1e-6)


@pytest.mark.parametrize("slope", [+0.1, -0.1])
def test_mu_min_at_either_span_edge(tmp_path, capsys, slope):
    # Unilateral, |S22| = 0.5*(f/fm)^slope with fm the span's middle on a log scale: mu = 1/|S22|
    # is least at 20 GHz when |S22| rises, at 10 MHz when it falls.
    fm = np.sqrt(1e7 * 2e10)
    write_bench(tmp_path, lambda f: (0.2, 0, 4, 0.5 * (f / fm) ** slope))
    figs = figures_of(tmp_path, capsys)
    edge = 2e10 if slope > 0 else 1e7
    assert figs["mu_min"] == pytest.approx(1 / (0.5 * (edge / fm) ** slope), rel=1e-6)
    assert figs["mu_min_ghz"] == pytest.approx(edge / 1e9, rel=1e-6)


def test_mu_ignores_points_outside_span(tmp_path, capsys):
    # Points below 10 MHz and above 20 GHz with a worse mu must not count.
    wide = np.concatenate([[5e6], WIDE, [25e9]])
    write_bench(tmp_path, lambda f: (0.2, 0, 4, np.where((f < 1e7) | (f > 2e10), 0.9, 0.5)),
                grids=(wide, LOW, BAND))
    figs = figures_of(tmp_path, capsys)
    assert figs["mu_min"] == pytest.approx(2.0, rel=1e-6)


def test_mu_dip_in_the_middle(tmp_path, capsys):
    # A single worst point inside the span is found, with its frequency.
    fdip = WIDE[200]
    write_bench(tmp_path, lambda f: (0.2, 0, 4, np.where(f == fdip, 0.8, 0.5)))
    figs = figures_of(tmp_path, capsys)
    assert figs["mu_min"] == pytest.approx(1 / 0.8, rel=1e-6)
    assert figs["mu_min_ghz"] == pytest.approx(fdip / 1e9, rel=1e-6)


@pytest.mark.parametrize("low, high", [(0.9, 0.6), (0.6, 0.9)])
def test_mu_above_100m_leaves_out_lower_points(tmp_path, capsys, low, high):
    # |S22| = low below 100 MHz and high from 100 MHz up: mu_min takes the worse of the two,
    # mu_min_above_100m only the upper part, in both orders.
    write_bench(tmp_path, lambda f: (0.2, 0, 4, np.where(f < 1e8, low, high)))
    figs = figures_of(tmp_path, capsys)
    assert figs["mu_min"] == pytest.approx(1 / max(low, high), rel=1e-6)
    assert figs["mu_min_above_100m"] == pytest.approx(1 / high, rel=1e-6)


# ---- (c) missing and garbled inputs fail, and print no figure ----

def good_bench(directory):
    write_bench(directory, const(polar(0.3, -40), 0.05, polar(5, 120), polar(0.5, 30)))


def edit_line(path, number, fn):
    lines = Path(path).read_text().splitlines(keepends=True)
    lines[number] = fn(lines[number])
    Path(path).write_text("".join(lines))


def drop_rows(path, keep):
    """Keep the header and the data rows whose frequency passes keep(f)."""
    lines = Path(path).read_text().splitlines(keepends=True)
    rows = [ln for ln in lines[1:] if keep(float(ln.split()[0]))]
    Path(path).write_text("".join(lines[:1] + rows))


def assert_fails(directory, capsys):
    rc, out, err = run_cli(directory, capsys)
    assert rc != 0
    assert out == ""
    assert "error" in err


@pytest.mark.parametrize("name", ["port1_wide.txt", "port1_band.txt", "port1_low.txt",
                                  "port2_wide.txt", "port2_band.txt", "port3_wide.txt",
                                  "port3_low.txt", "band.txt"])
def test_missing_file_fails(tmp_path, capsys, name):
    good_bench(tmp_path)
    (tmp_path / name).unlink()
    assert_fails(tmp_path, capsys)


def test_good_bench_passes(tmp_path, capsys):
    good_bench(tmp_path)
    figs = figures_of(tmp_path, capsys)
    assert list(figs) == ["s21_min_db", "s11_max_db", "mu_min", "s21_0g8_db", "s21_1g6_db",
                          "s21_2g5_db", "s22_max_db", "mu_min_ghz", "mu_min_above_100m",
                          "isolation_db", "s21_min_os_db", "s11_max_os_db", "mu_min_os"]


@pytest.mark.parametrize("garble", [
    lambda ln: ln.replace("e", "x", 3),                  # unparsed number
    lambda ln: " ".join(ln.split()[:-1]) + "\n",         # a field missing
    lambda ln: ln.rstrip("\n") + " 1.0\n",               # a field too many
    lambda ln: ln.replace(ln.split()[5], "nan", 1),      # NaN
    lambda ln: ln.replace(ln.split()[7], "inf", 1),      # infinity
    lambda ln: "\n",                                     # empty line
])
@pytest.mark.parametrize("name", ["port1_band.txt", "port2_wide.txt"])
def test_garbled_line_fails(tmp_path, capsys, garble, name):
    good_bench(tmp_path)
    edit_line(tmp_path / name, 40, garble)
    assert_fails(tmp_path, capsys)


def test_wrong_header_fails(tmp_path, capsys):
    good_bench(tmp_path)
    edit_line(tmp_path / "port1_wide.txt", 0,
              lambda ln: ln.replace("v(p1)", "v(px)").replace("v(p2)", "v(p1)"))
    assert_fails(tmp_path, capsys)


def test_empty_file_fails(tmp_path, capsys):
    good_bench(tmp_path)
    (tmp_path / "port2_band.txt").write_text("")
    assert_fails(tmp_path, capsys)


def test_header_only_fails(tmp_path, capsys):
    good_bench(tmp_path)
    drop_rows(tmp_path / "port2_band.txt", lambda f: False)
    drop_rows(tmp_path / "port1_band.txt", lambda f: False)
    assert_fails(tmp_path, capsys)


def test_cut_last_line_fails(tmp_path, capsys):
    # a file written only in part: its last line stops in a number, with no newline
    good_bench(tmp_path)
    path = tmp_path / "port2_wide.txt"
    text = path.read_text()
    path.write_text(text[:-9])
    assert_fails(tmp_path, capsys)


@pytest.mark.parametrize("f0", [0.8e9, 1.6e9, 2.5e9])
def test_missing_band_point_fails(tmp_path, capsys, f0):
    good_bench(tmp_path)
    for name in (n for files in sparams.RUN_FILES.values() for n in files):
        drop_rows(tmp_path / name, lambda f: abs(f - f0) > 1)
    assert_fails(tmp_path, capsys)


@pytest.mark.parametrize("keep", [
    lambda f: f <= 2.0e9 or f > 2.6e9,     # band sweep stops at 2 GHz, wide grid has a gap
    lambda f: f <= 1.0e10,                 # the span stops at 10 GHz
    lambda f: f >= 2.0e7,                  # the span starts at 20 MHz
    lambda f: not (3e8 < f < 6e8),         # a hole below the band
])
def test_grid_not_covering_fails(tmp_path, capsys, keep):
    good_bench(tmp_path)
    for name in (n for files in sparams.RUN_FILES.values() for n in files):
        drop_rows(tmp_path / name, keep)
    assert_fails(tmp_path, capsys)


def test_one_run_short_fails(tmp_path, capsys):
    # run 2 cut short (a partial file): the runs' grids differ
    good_bench(tmp_path)
    drop_rows(tmp_path / "port2_band.txt", lambda f: f < 2.4e9)
    assert_fails(tmp_path, capsys)


def test_both_ports_driven_fails(tmp_path, capsys):
    good_bench(tmp_path)
    edit_line(tmp_path / "port1_band.txt", 10,
              lambda ln: " ".join(ln.split()[:3] + ["1.0"] + ln.split()[4:]) + "\n")
    assert_fails(tmp_path, capsys)


def test_no_port_driven_fails(tmp_path, capsys):
    good_bench(tmp_path)
    edit_line(tmp_path / "port2_wide.txt", 10,
              lambda ln: " ".join(ln.split()[:3] + ["0.0"] + ln.split()[4:]) + "\n")
    assert_fails(tmp_path, capsys)


def test_missing_directory_fails(tmp_path, capsys):
    assert_fails(tmp_path / "absent", capsys)


def test_cli_reads_signoff_dir(tmp_path):
    good_bench(tmp_path)
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    res = subprocess.run([sys.executable, "tools/sparams.py"], cwd=ROOT, env=env,
                         capture_output=True, text=True, check=False)
    assert res.returncode == 0, res.stderr
    assert "mu_min = " in res.stdout
    env.pop("SIGNOFF_DIR")
    res = subprocess.run([sys.executable, "tools/sparams.py"], cwd=ROOT, env=env,
                         capture_output=True, text=True, check=False)
    assert res.returncode != 0 and res.stdout == ""
    (tmp_path / "port1_band.txt").unlink()
    res = subprocess.run([sys.executable, "tools/sparams.py", str(tmp_path)], cwd=ROOT,
                         env=env, capture_output=True, text=True, check=False)
    assert res.returncode != 0 and res.stdout == "" and "error" in res.stderr


# ---- (d) the bench deck and this code against ngspice's own .sp analysis ----

NGSPICE = shutil.which("ngspice")


def bench_deck_with(dut, case, temp=27):
    """benches/sparams.sp with the three-port dut from case in blolad's place."""
    lines = (ROOT / "benches" / "sparams.sp").read_text().splitlines()
    include = [i for i, ln in enumerate(lines) if ln.strip() == ".include $ROOT/blocks/blolad.sp"]
    inst = [i for i, ln in enumerate(lines) if ln.split()[:1] == ["Xd"]]
    assert len(include) == 1 and len(inst) == 1
    assert lines[inst[0]].split()[-1] == "blolad"
    lines[include[0]] = f".include {case}"
    lines[inst[0]] = " ".join(lines[inst[0]].split()[:-1] + [dut])
    return "\n".join(lines[:1] + [f".temp {temp}", ".param vdd=1.8"] + lines[1:]) + "\n"


def reference_deck(dut, case, freqs):
    """The same three-port under ngspice's .sp analysis, one point at each of freqs.

    (.sp's log sweep steps by 10^(1/N) and ends short of the stop, while .ac's log sweep ends
    on it, so the reference takes the bench's own frequencies one at a time.)
    """
    lines = [
        "* reference S-parameters from ngspice .sp",
        f".include {case}",
        "V1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 p2 0 dc 0 ac 0 portnum 2 z0 50",
        "V3 p3 0 dc 0 ac 0 portnum 3 z0 50",
        f"Xd p1 p3 p2 0 0 0 0 0 0 {dut}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set numdgt=12",
        "set appendwrite",
    ]
    for f in freqs:
        lines += [f"sp lin 1 {f:.12e} {f:.12e}", f"wrdata ref.txt {' '.join(REF_NAMES)}",
                  "destroy"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


REF_NAMES = [f"S_{j}_{k}" for j in (1, 2, 3) for k in (1, 2, 3)]


def run_ngspice(directory, deck, behaviour):
    assert NGSPICE, "ngspice is not on PATH"
    if behaviour:
        (directory / ".spiceinit").write_text(f"set ngbehavior={behaviour}\n")
    (directory / "deck.sp").write_text(deck)
    env = {**os.environ, "ROOT": str(ROOT)}     # the bench includes $ROOT/benches/bonds.sp
    res = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=directory, capture_output=True,
                         text=True, timeout=300, check=False, env=env)
    assert res.returncode == 0, res.stdout + res.stderr
    assert "error" not in (res.stdout + res.stderr).lower(), res.stdout + res.stderr


@pytest.mark.parametrize("behaviour", ["", "hsa"])
@pytest.mark.parametrize("dut", ["lossy_ladder", "feedback_gm"])
def test_against_ngspice_sp_analysis(tmp_path, capsys, dut, behaviour):
    case = CASES / "sp_twoports.sp"
    bench, ref = tmp_path / "bench", tmp_path / "ref"
    bench.mkdir()
    ref.mkdir()
    run_ngspice(bench, bench_deck_with(dut, case), behaviour)

    f, s = sparams.s_matrix(bench)
    run_ngspice(ref, reference_deck(dut, case, f), behaviour)
    data = np.loadtxt(ref / "ref.txt")
    assert data.shape == (len(f), 1 + 2 * len(REF_NAMES))
    assert np.allclose(data[:, 0], f, rtol=1e-11, atol=0)
    r = np.zeros_like(s)
    for i, name in enumerate(REF_NAMES):
        j, k = int(name[2]), int(name[4])
        r[:, j - 1, k - 1] = data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i]
    assert np.max(np.abs(s - r)) < 1e-8
    # the cases tell the ports apart: unlike ends, and (feedback_gm) S21 unlike S12
    assert np.max(np.abs(s[:, 0, 0] - s[:, 1, 1])) > 0.1
    assert np.max(np.abs(s[:, 1, 2])) > 1e-3
    if dut == "feedback_gm":
        assert np.max(np.abs(s[:, 1, 0] - s[:, 0, 1])) > 0.1

    figs = figures_of(bench, capsys)
    want = dict(sparams.band_figures(f, r, 0))
    assert set(figs) == set(want)
    for name, value in want.items():
        assert figs[name] == pytest.approx(value, rel=1e-5, abs=1e-5), name
