"""Tests of tools/noisefig.py: known answers, the worst point at either band edge, bad inputs,
and benches/noise.sp with resistive two-ports whose noise figure is known in closed form."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import noisefig  # noqa: E402

CASES = ROOT / "tests" / "cases"
BAND = 0.8e9 + 1e7 * np.arange(171)     # the bench's grids: 0.8 to 2.5 GHz in 10 MHz steps,
LOW = 0.4e9 + 5e6 * np.arange(81)        # and the low band, 0.4 to 0.8 GHz in 5 MHz steps
K = 1.380649e-23
T0 = 290.0


def write_noise(directory, freq, factor, band=0):
    """A wrdata file of inoise and onoise whose noise factor is factor(f) (Rs = 50 ohm at T0),
    and the band file of a run that selected band."""
    (Path(directory) / "band.txt").write_text(f"{band}\n")
    inoise = np.sqrt(np.broadcast_to(factor(freq), freq.shape) * 4 * K * T0 * 50)
    onoise = inoise * 0.3
    lines = [" frequency           inoise_spectrum     onoise_spectrum    "]
    lines += [f" {f: .12e}  {i: .12e}  {o: .12e} " for f, i, o in zip(freq, inoise, onoise)]
    (Path(directory) / noisefig.NOISE_FILE).write_text("\n".join(lines) + "\n")


def run_cli(directory, capsys):
    rc = noisefig.main(["noisefig.py", str(directory)])
    out = capsys.readouterr()
    return rc, out.out, out.err


def figures_of(directory, capsys):
    rc, out, err = run_cli(directory, capsys)
    assert rc == 0, err
    assert err == ""
    return {ln.split(" = ")[0]: float(ln.split(" = ")[1]) for ln in out.splitlines()}


def assert_fails(directory, capsys):
    rc, out, err = run_cli(directory, capsys)
    assert rc != 0
    assert out == ""
    assert "error" in err


# ---- (a) known answers ----

def test_equations_directly():
    # 4kT0R for 50 ohm at 290 K: 8.0078e-19 V^2/Hz (0.895 nV/sqrt(Hz))
    assert noisefig.source_noise_density() == pytest.approx(8.00776e-19, rel=1e-5)
    # the source's noise alone is F = 1, 0 dB; twice the noise power is 3.01 dB, not 6.02
    alone = np.sqrt(4 * K * T0 * 50)
    assert noisefig.noise_factor(alone) == pytest.approx(1.0, rel=1e-12)
    assert noisefig.noise_figure_db(alone * np.sqrt(2)) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("factor, nf_db", [(1.0, 0.0), (2.0, 3.0103), (4.0, 6.0206)])
def test_flat_noise_factor(tmp_path, capsys, factor, nf_db):
    write_noise(tmp_path, BAND, lambda f: np.full(f.shape, factor))
    figs = figures_of(tmp_path, capsys)
    assert list(figs) == ["nf_max_db", "nf_0g8_db", "nf_1g6_db", "nf_2g5_db", "nf_max_ghz"]
    for name in ("nf_max_db", "nf_0g8_db", "nf_1g6_db", "nf_2g5_db"):
        assert figs[name] == pytest.approx(nf_db, abs=1e-4)


def test_low_band_names_and_edges(tmp_path, capsys):
    # band 1: the low band's grid and names; F = 2*(f/0.6 GHz) is most at 0.8 GHz, and the main
    # band's points beside it (worse) do not count
    freq = np.concatenate([LOW, BAND[1:]])
    write_noise(tmp_path, freq, lambda f: 2 * f / 0.6e9, band=1)
    figs = figures_of(tmp_path, capsys)
    assert list(figs) == ["nf_lb_max_db", "nf_lb_0g4_db", "nf_lb_0g6_db", "nf_lb_0g8_db",
                          "nf_lb_max_ghz"]
    assert figs["nf_lb_max_db"] == pytest.approx(10 * np.log10(2 * 0.8 / 0.6), abs=1e-6)
    assert figs["nf_lb_0g4_db"] == pytest.approx(10 * np.log10(2 * 0.4 / 0.6), abs=1e-6)
    assert figs["nf_lb_max_ghz"] == pytest.approx(0.8, rel=1e-9)


def test_low_band_on_main_grid_fails(tmp_path, capsys):
    write_noise(tmp_path, BAND, lambda f: 2 + 0 * f, band=1)
    assert_fails(tmp_path, capsys)


@pytest.mark.parametrize("text", ["", "0.5\n", "main\n"])
def test_bad_band_file_fails(tmp_path, capsys, text):
    good(tmp_path)
    (tmp_path / "band.txt").write_text(text)
    assert_fails(tmp_path, capsys)


# ---- (b) the worst point at either band edge, and nothing from outside the band ----

@pytest.mark.parametrize("slope", [+1, -1])
def test_nf_max_at_either_band_edge(tmp_path, capsys, slope):
    # F = 2*(f/1.6 GHz)^slope: most at 2.5 GHz when rising, at 0.8 GHz when falling; points
    # outside the band are worse still and must not count.
    freq = np.concatenate([[0.5e9, 0.7e9], BAND, [2.6e9, 3e9]])
    write_noise(tmp_path, freq, lambda f: 2 * (f / 1.6e9) ** slope)
    figs = figures_of(tmp_path, capsys)
    edge = 2.5e9 if slope > 0 else 0.8e9
    assert figs["nf_max_db"] == pytest.approx(10 * np.log10(2 * (edge / 1.6e9) ** slope),
                                              abs=1e-6)
    assert figs["nf_max_ghz"] == pytest.approx(edge / 1e9, rel=1e-9)
    assert figs["nf_0g8_db"] == pytest.approx(10 * np.log10(2 * 0.5 ** slope), abs=1e-6)
    assert figs["nf_1g6_db"] == pytest.approx(10 * np.log10(2), abs=1e-6)
    assert figs["nf_2g5_db"] == pytest.approx(10 * np.log10(2 * (2.5 / 1.6) ** slope), abs=1e-6)


def test_nf_peak_inside_band(tmp_path, capsys):
    write_noise(tmp_path, BAND, lambda f: np.where(np.abs(f - 1.23e9) < 1, 3.0, 2.0))
    figs = figures_of(tmp_path, capsys)
    assert figs["nf_max_db"] == pytest.approx(10 * np.log10(3), abs=1e-6)
    assert figs["nf_max_ghz"] == pytest.approx(1.23, rel=1e-9)


# ---- (c) missing and garbled inputs fail, and print no figure ----

def good(directory):
    write_noise(directory, BAND, lambda f: 1.5 + f / 1e10)


def rewrite(path, fn):
    lines = Path(path).read_text().splitlines(keepends=True)
    Path(path).write_text("".join(fn(lines)))


def test_missing_file_fails(tmp_path, capsys):
    assert_fails(tmp_path, capsys)


def test_missing_directory_fails(tmp_path, capsys):
    assert_fails(tmp_path / "absent", capsys)


@pytest.mark.parametrize("garble", [
    lambda ln: ln.replace("e", "x", 2),                  # unparsed number
    lambda ln: " ".join(ln.split()[:-1]) + "\n",         # a field missing
    lambda ln: ln.replace(ln.split()[1], "nan", 1),      # NaN
    lambda ln: ln.replace(ln.split()[1], "-1e-9", 1),    # a negative density
    lambda ln: ln.replace(ln.split()[2], "0", 1),        # a zero density
    lambda ln: "\n",                                     # an empty line
])
def test_garbled_line_fails(tmp_path, capsys, garble):
    good(tmp_path)
    path = tmp_path / noisefig.NOISE_FILE
    rewrite(path, lambda lines: lines[:30] + [garble(lines[30])] + lines[31:])
    assert_fails(tmp_path, capsys)


def test_wrong_header_fails(tmp_path, capsys):
    good(tmp_path)
    path = tmp_path / noisefig.NOISE_FILE
    rewrite(path, lambda lines: [lines[0].replace("inoise", "onoise", 1)] + lines[1:])
    assert_fails(tmp_path, capsys)


def test_empty_and_header_only_fail(tmp_path, capsys):
    good(tmp_path)
    path = tmp_path / noisefig.NOISE_FILE
    rewrite(path, lambda lines: lines[:1])
    assert_fails(tmp_path, capsys)
    path.write_text("")
    assert_fails(tmp_path, capsys)


def test_cut_last_line_fails(tmp_path, capsys):
    good(tmp_path)
    path = tmp_path / noisefig.NOISE_FILE
    path.write_text(path.read_text()[:-7])
    assert_fails(tmp_path, capsys)


@pytest.mark.parametrize("f0", [0.8e9, 1.6e9, 2.5e9])
def test_missing_band_point_fails(tmp_path, capsys, f0):
    write_noise(tmp_path, BAND[np.abs(BAND - f0) > 1], lambda f: 2 + 0 * f)
    assert_fails(tmp_path, capsys)


@pytest.mark.parametrize("keep", [
    lambda f: f <= 2.0e9,                  # stops at 2 GHz (a partial file)
    lambda f: f >= 1.0e9,                  # starts at 1 GHz
    lambda f: (f <= 1.0e9) | (f >= 1.5e9) | (np.abs(f - 1.6e9) < 1),   # a hole in the band
])
def test_grid_not_covering_fails(tmp_path, capsys, keep):
    write_noise(tmp_path, BAND[keep(BAND)], lambda f: 2 + 0 * f)
    assert_fails(tmp_path, capsys)


def test_falling_frequency_fails(tmp_path, capsys):
    good(tmp_path)
    path = tmp_path / noisefig.NOISE_FILE
    rewrite(path, lambda lines: lines[:20] + [lines[21], lines[20]] + lines[22:])
    assert_fails(tmp_path, capsys)


def test_cli_reads_signoff_dir(tmp_path):
    good(tmp_path)
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    res = subprocess.run([sys.executable, "tools/noisefig.py"], cwd=ROOT, env=env,
                         capture_output=True, text=True, check=False)
    assert res.returncode == 0, res.stderr
    assert "nf_max_db = " in res.stdout
    env.pop("SIGNOFF_DIR")
    res = subprocess.run([sys.executable, "tools/noisefig.py"], cwd=ROOT, env=env,
                         capture_output=True, text=True, check=False)
    assert res.returncode != 0 and res.stdout == ""
    (tmp_path / noisefig.NOISE_FILE).unlink()
    res = subprocess.run([sys.executable, "tools/noisefig.py", str(tmp_path)], cwd=ROOT,
                         env=env, capture_output=True, text=True, check=False)
    assert res.returncode != 0 and res.stdout == "" and "error" in res.stderr


# ---- (e) benches/noise.sp on resistive two-ports with a closed-form noise figure ----

NGSPICE = shutil.which("ngspice")


def bench_deck_with(dut, case, temp, band=0):
    """benches/noise.sp with the two-port dut from case in blolad's place, at temp (C), the band
    pin's parameter at band."""
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    include = [i for i, ln in enumerate(lines) if ln.strip() == ".include $ROOT/blocks/blolad.sp"]
    inst = [i for i, ln in enumerate(lines) if ln.split()[:1] == ["Xd"]]
    assert len(include) == 1 and len(inst) == 1
    assert lines[inst[0]].split()[-1] == "blolad"
    lines[include[0]] = f".include {case}"
    lines[inst[0]] = " ".join(lines[inst[0]].split()[:-1] + [dut])
    return "\n".join(lines[:1] + [f".temp {temp}", ".param vdd=1.8"] + lines[1:]
                     + [f".param band={band}"]) + "\n"


def closed_form_nf_db(dut, temp):
    """The noise figure with the source at 290 K and the network at temp (C)."""
    t = temp + 273.15
    dut = dut.removesuffix("_lb")
    if dut == "tpad6":       # matched pad, loss L = 4: F = 1 + (L - 1)*T/T0
        factor = 1 + 3 * t / T0
    elif dut == "series50":  # series R = Rs between source and a noiseless load: F = 1 + T/T0
        factor = 1 + t / T0
    elif dut == "thru":      # the source alone: F = 1
        factor = 1.0
    else:
        raise ValueError(dut)
    return 10 * np.log10(factor)


@pytest.mark.parametrize("behaviour", ["", "hsa"])
@pytest.mark.parametrize("temp", [-40, 27, 85])
@pytest.mark.parametrize("dut", ["tpad6", "series50", "thru", "tpad6_lb", "series50_lb"])
def test_bench_against_closed_form(tmp_path, capsys, dut, temp, behaviour):
    assert NGSPICE, "ngspice is not on PATH"
    if behaviour:
        (tmp_path / ".spiceinit").write_text(f"set ngbehavior={behaviour}\n")
    band = 1 if dut.endswith("_lb") else 0
    (tmp_path / "deck.sp").write_text(bench_deck_with(dut, CASES / "noise_pads.sp", temp, band))
    env = {**os.environ, "ROOT": str(ROOT)}     # the bench includes $ROOT/benches/band.sp
    res = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300, check=False, env=env)
    log = res.stdout + res.stderr
    assert res.returncode == 0, log
    assert "error" not in log.lower(), log
    assert f"TEMP = {temp:.6f}" in log      # the network is at the corner temperature
    figs = figures_of(tmp_path, capsys)
    want = closed_form_nf_db(dut, temp)
    names = (("nf_lb_max_db", "nf_lb_0g4_db", "nf_lb_0g6_db", "nf_lb_0g8_db") if band else
             ("nf_max_db", "nf_0g8_db", "nf_1g6_db", "nf_2g5_db"))
    for name in names:
        assert figs[name] == pytest.approx(want, abs=0.05), name
