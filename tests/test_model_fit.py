"""Tests of model/fit.py (the parameters of model/blolad.va from block simulations) and of the
model itself: a known polynomial, known Y-parameters and known drain noise (white plus flicker)
recovered from files written as ngspice writes them; garbled, short, non-finite and inconsistent
inputs failing; the compiled model in ngspice giving back its Taylor current (and, past the bias,
its higher terms in clamped voltages), its capacitances and each noise source; and bench.py's
checks of the model decks against benches/twotone.sp, benches/noise.sp and benches/compress.sp,
its gain-rise figure and the top it rewrites."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import bench  # noqa: E402
import fit  # noqa: E402
from fit import FitError  # noqa: E402

NGSPICE = shutil.which("ngspice")
OPENVAF = shutil.which("openvaf")
K_B = 1.380649e-23
TEMP_C = 27.0

# A made-up stage pair: unequal, non-round values of the sizes that the fit meets.
BIAS = dict(vg1=0.7876, vd1=0.8403, vdd1=1.7984, vg2=0.7880, vd2=1.4476, vpk=1.7586,
            vdd2=1.7999, vgx=3.1e-7, vb1=0.7912, vband=0.0313)
TAYLOR1 = {(1, 0): 0.0674, (0, 1): 0.00908, (2, 0): 0.287, (1, 1): 0.0332, (0, 2): -8.4e-5,
           (3, 0): 0.137, (2, 1): 0.0595, (1, 2): -0.00153, (0, 3): 5.7e-5}
TAYLOR2 = {(1, 0): 0.0714, (0, 1): 0.00278, (2, 0): 0.262, (1, 1): 0.0263, (0, 2): -3.1e-5,
           (3, 0): -0.0443, (2, 1): 0.0445, (1, 2): -0.00039, (0, 3): 2.3e-5}
# fourth- and fifth-order terms that the fit must see past
HIGHER = {(4, 0): 0.31, (3, 1): -0.12, (2, 2): 0.05, (5, 0): -0.4, (0, 4): 1e-4}
CAPS = dict(cgs1=468.5e-15, cbc=328.1e-15, cl1=890.6e-15, cgs2=383.0e-15, cgd2=107.3e-15,
            cd2=207.5e-15, cpk=28.6e-15, cx=512.4e-15, cxd=391.7e-15)
RX = 9.37                   # the deselected branch's shunt switch, on
CGX = 3.3e-15               # a stray from the selected gate to the deselected bus: to ground
# terms past the bias (model/fit.py BEYOND), in the clamped voltages, over the wide grid
BEYOND1 = {(4, 0): -0.8, (5, 0): 31.0, (6, 0): 105.0, (7, 0): -42.0, (3, 1): -0.12, (4, 1): 5.1,
           (5, 1): -17.0, (6, 1): 60.0, (2, 2): -0.09, (3, 2): 0.7, (4, 2): 3.3, (5, 2): -9.0}
BEYOND2 = {(4, 0): -1.9, (5, 0): -6.2, (6, 0): 3.7, (7, 0): 11.0, (3, 1): -0.05, (4, 1): 0.4,
           (5, 1): 1.6, (6, 1): -2.2, (2, 2): -0.03, (3, 2): 0.11, (4, 2): -0.5, (5, 2): 0.8}
RL2, RD, RL1 = 50.83, 508.9, 178.2
GAMMA1, GAMMA2 = 1.31, 1.19   # white channel noise
KF1, KF2, EF1, EF2 = 1.33e-14, 2.26e-14, 0.84, 0.91   # flicker kf/f^ef, A^2/Hz
CDG_EXTRA = 92e-15          # Cdg1 - Cgd1, which the model leaves out
ECHO_REL = 2e-5             # ngspice echoes six digits


def poly(coef, x, y):
    return sum(a * x ** j * y ** k for (j, k), a in coef.items())


def write_columns(path, columns):
    """Write {name: array} as wrdata does with wr_singlescale and wr_vecnames (a complex vector
    as two columns under its name)."""
    names, cols = [], []
    for name, v in columns.items():
        v = np.asarray(v)
        if np.iscomplexobj(v):
            names += [name, name]
            cols += [v.real, v.imag]
        else:
            names.append(name)
            cols.append(v)
    with open(path, "w") as fh:
        fh.write(" " + "  ".join(f"{n:<22}" for n in names) + "\n")
        np.savetxt(fh, np.column_stack(cols), fmt="% .15e", delimiter="  ")


def grid(dvg=0.06, dvd=0.2, ng=13, nd=11):
    x, y = np.meshgrid(np.linspace(-dvg, dvg, ng), np.linspace(-dvd, dvd, nd))
    return x.ravel(), y.ravel()


def wide_grid(stage):
    (x0, x1, dx), (y0, y1, dy) = fit.WIDE[stage]
    x, y = np.meshgrid(np.arange(round((x1 - x0) / dx) + 1) * dx + x0,
                       np.arange(round((y1 - y0) / dy) + 1) * dy + y0)
    return np.round(x.ravel(), 9), np.round(y.ravel(), 9)


def clamps(stage):
    (x0, x1, _), (y0, y1, _) = fit.WIDE[stage]
    c = fit.CLAMP
    return -c * x0, c * x1, -c * y0, c * y1


def wide_current(stage, taylor, beyond, x, y):
    xlo, xhi, ylo, yhi = clamps(stage)
    u, v = fit.clamp(x, xlo, xhi), fit.clamp(y, ylo, yhi)
    return poly(taylor, u, v) + poly(beyond, u, v)


def write_case(folder, taylor1=TAYLOR1, taylor2=TAYLOR2, gm1_ac=None):
    """Every file that model/stages.sp and model/amp.sp leave for the fit, from known values."""
    folder = Path(folder)
    (folder / "bias.inc").write_text("".join(f".param {k} = {v}\n" for k, v in BIAS.items()))
    f = np.linspace(0.8e9, 2.5e9, 18)
    jw = 2j * np.pi * f
    c = CAPS
    gm1 = taylor1[(1, 0)] if gm1_ac is None else gm1_ac
    gm2, go1, go2 = taylor2[(1, 0)], taylor1[(0, 1)], taylor2[(0, 1)]
    g2, gd = 1 / RL2, 1 / RD
    y = {  # (sense, drive)
        ("Vg1", "Vg1"): jw * (c["cgs1"] + c["cbc"] + CGX), ("Vg1", "Vd1"): -jw * c["cbc"],
        ("Vd1", "Vg1"): gm1 - jw * (c["cbc"] + CDG_EXTRA),
        ("Vd1", "Vd1"): go1 + jw * (c["cbc"] + c["cl1"] + c["cxd"]),
        ("Vgx", "Vgx"): 1 / RX + jw * (c["cx"] + c["cxd"] + CGX),
        ("Vgx", "Vd1"): -jw * c["cxd"], ("Vd1", "Vgx"): -jw * c["cxd"],
        ("Vgx", "Vg1"): -jw * CGX, ("Vg1", "Vgx"): -jw * CGX,
        ("Vg2", "Vg2"): jw * (c["cgs2"] + c["cgd2"]), ("Vg2", "Vd2"): -jw * c["cgd2"],
        ("Vg2", "Vpk"): 0 * jw, ("Vd2", "Vg2"): gm2 - jw * c["cgd2"],
        ("Vd2", "Vd2"): go2 + g2 + jw * (c["cgd2"] + c["cd2"]), ("Vd2", "Vpk"): -g2 + 0 * jw,
        ("Vpk", "Vg2"): 0 * jw, ("Vpk", "Vd2"): -g2 + 0 * jw, ("Vpk", "Vpk"): g2 + gd + jw * c["cpk"],
    }
    for name, drives in (("y_g.txt", ("Vg1", "Vg2")), ("y_d.txt", ("Vd1", "Vd2"))):
        cols = {"frequency": f}
        for sense in ("Vg1", "Vd1", "Vgx", "Vg2", "Vd2", "Vpk"):
            stage = "2" if sense[-1] in "2k" else "1"
            drive = next(d for d in drives if d.endswith(stage))
            cols[f"i({sense})"] = -y.get((sense, drive), 0 * jw) + 0j
        write_columns(folder / name, cols)
    write_columns(folder / "y_x.txt", {"frequency": f, **{
        f"i({s})": -y[(s, "Vgx")] + 0j for s in ("Vg1", "Vd1", "Vgx")}})
    write_columns(folder / "y_p.txt", {"frequency": f, **{
        f"i({s})": -y[(s, "Vpk")] + 0j for s in ("Vg2", "Vd2", "Vpk")}})
    x, yy = grid()
    sweep = np.arange(x.size) * 1e-3
    i1 = 4.5e-3 + poly(taylor1, x, yy) + poly(HIGHER, x, yy) * 1e-2
    write_columns(folder / "dc1.txt", {"v-sweep": sweep, "v(g1)": BIAS["vg1"] + x,
                                       "v(d1)": BIAS["vd1"] + yy, "i(Vd1)": -i1})
    i2 = 6.0e-3 + poly(taylor2, x, yy) + poly(HIGHER, x, yy) * 1e-2
    irl2 = (BIAS["vd2"] + yy - BIAS["vpk"]) * g2            # cancels in the sum
    write_columns(folder / "dc2.txt", {"v-sweep": sweep, "v(g2)": BIAS["vg2"] + x,
                                       "v(d2)": BIAS["vd2"] + yy, "i(Vd2)": -(i2 + irl2),
                                       "i(Vpk)": irl2 - 3e-4})
    x, yy = wide_grid("1")
    write_columns(folder / "wide1.txt", {
        "v-sweep": np.arange(x.size) * 1e-3, "v(g1)": BIAS["vg1"] + x, "v(d1)": BIAS["vd1"] + yy,
        "i(Vd1)": -(4.5e-3 + wide_current("1", taylor1, BEYOND1, x, yy))})
    x, yy = wide_grid("2")
    irl2 = (BIAS["vd2"] + yy - BIAS["vpk"]) * g2
    write_columns(folder / "wide2.txt", {
        "v-sweep": np.arange(x.size) * 1e-3, "v(g2)": BIAS["vg2"] + x, "v(d2)": BIAS["vd2"] + yy,
        "i(Vd2)": -(6.0e-3 + wide_current("2", taylor2, BEYOND2, x, yy) + irl2),
        "i(Vpk)": irl2 - 3e-4})
    write_noise(folder, taylor1[(1, 0)], taylor2[(1, 0)])


def flicker(f, kf, ef):
    return kf / f ** ef


def write_noise(folder, gm1, gm2, rl2_noise=RL2):
    """The drain-noise runs of model/stages.sp over the band: on (channel + load) and off."""
    folder = Path(folder)
    f = np.linspace(0.8e9, 2.5e9, 18)
    kt4 = 4 * K_B * (TEMP_C + 273.15)
    ch1 = kt4 * GAMMA1 * gm1 + flicker(f, KF1, EF1)
    ch2 = kt4 * GAMMA2 * gm2 + flicker(f, KF2, EF2)
    for name, s in (("noise_on.txt", kt4 / RL1 + ch1), ("noise_off.txt", kt4 / RL1 + 0 * f),
                    ("noise2_on.txt", kt4 / rl2_noise + ch2),
                    ("noise2_off.txt", kt4 / rl2_noise + 0 * f),
                    ("noise_pk.txt", kt4 * (1 / RL2 + 1 / RD) + 0 * f)):
        write_columns(folder / name, {"frequency": f, "onoise_spectrum": np.sqrt(s)})


# ---- the Taylor fit ----

def test_taylor_fit_recovers_a_known_polynomial():
    x, y = grid()
    i = 5e-3 + poly(TAYLOR1, x, y) + poly(HIGHER, x, y)
    coef, rms = fit.taylor_fit(x, y, i)
    assert rms < 1e-9
    for term, a in TAYLOR1.items():
        assert coef[term] == pytest.approx(a, rel=1e-6, abs=1e-9), term


def test_taylor_fit_unequal_grid_and_pure_cubic():
    x, y = grid(0.05, 0.15, 15, 9)
    coef, _ = fit.taylor_fit(x, y, poly(TAYLOR2, x, y))
    for term, a in TAYLOR2.items():
        assert coef[term] == pytest.approx(a, rel=1e-8, abs=1e-12), term


def test_taylor_fit_garbled_point_fails():
    x, y = grid()
    i = 5e-3 + poly(TAYLOR1, x, y)
    i[40] += 1e-4                       # one current 2 % of the span off
    with pytest.raises(FitError, match="misses the data"):
        fit.taylor_fit(x, y, i)


def test_taylor_fit_too_few_levels_fails():
    x, y = grid(ng=5)
    with pytest.raises(FitError, match="gate values"):
        fit.taylor_fit(x, y, poly(TAYLOR1, x, y))


def test_taylor_fit_grid_beside_the_bias_fails():
    x, y = grid()
    with pytest.raises(FitError, match="straddle"):
        fit.taylor_fit(x + 0.07, y, poly(TAYLOR1, x, y))


def test_taylor_fit_flat_current_fails():
    x, y = grid()
    with pytest.raises(FitError, match="does not move"):
        fit.taylor_fit(x, y, np.full(x.size, 1e-3))


def test_band_fit():
    f = np.linspace(0.8e9, 2.5e9, 7)
    g, c = fit.band_fit(f, 0.012 + 2j * np.pi * f * 0.37e-12)
    assert g == pytest.approx(0.012, rel=1e-12)
    assert c == pytest.approx(0.37e-12, rel=1e-12)


# ---- reading ----

def test_read_columns_complex_and_real(tmp_path):
    write_columns(tmp_path / "a.txt", {"frequency": np.array([1.0, 2.0]),
                                       "i(V1)": np.array([1 + 2j, 3 - 4j]),
                                       "v(x)": np.array([5.0, 6.0])})
    d = fit.read_columns(tmp_path / "a.txt")
    assert np.allclose(d["i(V1)"], [1 + 2j, 3 - 4j])
    assert np.allclose(d["v(x)"], [5, 6])


@pytest.mark.parametrize("text,match", [
    (" frequency  i(V1)\n 1.0 2.0\n 2.0 abc\n", "not a number"),
    (" frequency  i(V1)\n 1.0 2.0\n 2.0\n", "fields"),
    (" frequency  i(V1)\n 1.0 nan\n", "non-finite"),
    (" 1.0 2.0\n 2.0 3.0\n", "header"),
    (" frequency  i(V1)\n", "rows of data"),
])
def test_read_columns_garbled_fails(tmp_path, text, match):
    (tmp_path / "a.txt").write_text(text)
    with pytest.raises(FitError, match=match):
        fit.read_columns(tmp_path / "a.txt")


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(FitError, match="no such file"):
        fit.read_columns(tmp_path / "none.txt")


def test_read_bias_garbled_and_missing(tmp_path):
    p = tmp_path / "bias.inc"
    p.write_text(".param vg1 = 0.78\n.param vd1 = oops\n")
    with pytest.raises(FitError, match="not a '.param"):
        fit.read_bias(p)
    p.write_text(".param vg1 = 0.78\n")
    with pytest.raises(FitError, match="missing"):
        fit.read_bias(p)


# ---- the whole fit ----

def test_fit_recovers_every_parameter(tmp_path):
    write_case(tmp_path)
    p, rms = fit.fit(str(tmp_path), TEMP_C)
    for stage, taylor in (("1", TAYLOR1), ("2", TAYLOR2)):
        assert p["gm" + stage] == pytest.approx(taylor[(1, 0)], rel=1e-6)
        assert p["go" + stage] == pytest.approx(taylor[(0, 1)], rel=1e-6)
        for (j, k), a in taylor.items():
            if j + k > 1:
                assert p[f"a{j}{k}_{stage}"] == pytest.approx(a, rel=1e-4, abs=1e-7), (j, k)
    for name, value in CAPS.items():
        assert p[name] == pytest.approx(value, rel=1e-9), name
    assert p["rx"] == pytest.approx(RX, rel=1e-9)
    assert p["rl2"] == pytest.approx(RL2, rel=1e-9)
    assert p["rd"] == pytest.approx(RD, rel=1e-9)
    for name, value in (("gamma1", GAMMA1), ("gamma2", GAMMA2), ("kf1", KF1), ("kf2", KF2),
                        ("ef1", EF1), ("ef2", EF2), ("rl1", RL1)):
        assert p[name] == pytest.approx(value, rel=2e-3), name
    for stage, beyond in (("1", BEYOND1), ("2", BEYOND2)):
        for (j, k), b in beyond.items():
            assert p[f"b{j}{k}_{stage}"] == pytest.approx(b, rel=1e-2, abs=1e-2), (stage, j, k)
        lims = clamps(stage)
        for name, lim in zip(("xlo", "xhi", "ylo", "yhi"), lims):
            assert p[name + stage] == pytest.approx(lim, rel=1e-12)
    assert rms["fit_rms_1"] < 1e-8 and rms["fit_rms_2"] < 1e-8
    assert rms["wide_rms_1"] < 1e-5 and rms["wide_rms_2"] < 1e-5
    assert max(rms.values()) < 1e-4
    # the .model card holds every parameter once, in the module's order
    card = fit.model_card("amp", p).splitlines()
    assert card[0] == ".model amp blolad_amp"
    assert [ln.split("=")[0][2:] for ln in card[1:]] == list(p)


def test_fit_dc_and_ac_that_disagree_fail(tmp_path):
    write_case(tmp_path, gm1_ac=TAYLOR1[(1, 0)] * 1.05)
    with pytest.raises(FitError, match="gm1: DC"):
        fit.fit(str(tmp_path), TEMP_C)


def test_fit_garbled_dc_file_fails(tmp_path):
    write_case(tmp_path)
    lines = (tmp_path / "dc2.txt").read_text().splitlines()
    lines[30] = lines[30].replace("e-03", "e-02", 1)
    (tmp_path / "dc2.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(FitError):
        fit.fit(str(tmp_path), TEMP_C)


def test_fit_missing_noise_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "noise_off.txt").unlink()
    with pytest.raises(FitError, match="noise_off.txt: no such file"):
        fit.fit(str(tmp_path), TEMP_C)


def test_white_flicker_fit_known_and_white_alone():
    f = np.linspace(0.8e9, 2.5e9, 18)
    white, kf, ef, misfit = fit.white_flicker_fit(f, 3e-21 + flicker(f, 2e-14, 0.84))
    assert (white, kf, ef) == (pytest.approx(3e-21, rel=1e-3), pytest.approx(2e-14, rel=1e-2),
                               pytest.approx(0.84, abs=1e-3))
    assert misfit < 1e-4
    white, kf, _, _ = fit.white_flicker_fit(f, np.full(f.size, 3e-21))
    assert white == pytest.approx(3e-21, rel=1e-12) and kf == 0


def test_white_flicker_fit_other_shape_fails():
    """A channel noise that rises with f (not white plus flicker) is not forced into the form."""
    f = np.linspace(0.8e9, 2.5e9, 18)
    with pytest.raises(FitError, match="not white plus flicker"):
        fit.white_flicker_fit(f, 3e-21 * (1 + (f / 2e9) ** 2))


def test_fit_rl2_noise_unlike_its_conductance_fails(tmp_path):
    """d2's noise with M2 off is RL2's: the cell's and the fitted rl2's must agree."""
    write_case(tmp_path)
    write_noise(tmp_path, TAYLOR1[(1, 0)], TAYLOR2[(1, 0)], rl2_noise=RL2 * 1.05)
    with pytest.raises(FitError, match="RL2's noise"):
        fit.fit(str(tmp_path), TEMP_C)


def test_fit_noise_off_the_band_fails(tmp_path):
    write_case(tmp_path)
    write_columns(tmp_path / "noise_pk.txt", {"frequency": np.array([1.6e9]),
                                              "onoise_spectrum": np.array([1e-11])})
    with pytest.raises(FitError, match="four or more points"):
        fit.fit(str(tmp_path), TEMP_C)


def test_fit_negative_capacitance_fails(tmp_path):
    write_case(tmp_path)
    d = fit.read_columns(tmp_path / "y_g.txt")
    d["i(Vg1)"] = -d["i(Vg1)"]          # a sign slip: Cpi1 + CBC negative
    write_columns(tmp_path / "y_g.txt", d)
    with pytest.raises(FitError, match="cgs1 .* not positive"):
        fit.fit(str(tmp_path), TEMP_C)


def test_cli_writes_params_or_fails(tmp_path):
    write_case(tmp_path)
    res = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py"), str(tmp_path), "27"],
                         capture_output=True, text=True, check=False)
    assert res.returncode == 0, res.stderr
    assert "gm1 = 0.0674" in res.stdout
    assert (tmp_path / "params.inc").read_text().startswith(".model amp blolad_amp")
    (tmp_path / "params.inc").unlink()
    (tmp_path / "y_p.txt").write_text("garbage\n")
    res = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py"), str(tmp_path), "27"],
                         capture_output=True, text=True, check=False)
    assert res.returncode == 1 and "fit.py:" in res.stderr
    assert not (tmp_path / "params.inc").exists()


def test_wide_grid_without_the_bias_point_fails(tmp_path):
    write_case(tmp_path)
    text = (tmp_path / "wide2.txt").read_text().splitlines()
    x, y = wide_grid("2")
    at = int(np.flatnonzero((x == 0) & (y == 0))[0])
    del text[at + 1]
    (tmp_path / "wide2.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(FitError, match="bias point"):
        fit.fit(str(tmp_path), TEMP_C)


def test_wide_fit_that_misses_fails():
    """A step in the current (a garbled half of the grid) is no smooth stage: the fit refuses it."""
    x, y = wide_grid("2")
    a = {t: TAYLOR2[t] for t in fit.TERMS}
    i = wide_current("2", TAYLOR2, BEYOND2, x, y) + np.where(x > 0.05, 2e-3, 0.0)
    with pytest.raises(FitError, match="wide fit misses"):
        fit.wide_fit(x, y, i, a, fit.WIDE["2"])


def test_clamp_keeps_the_taylor_terms_and_stops():
    """u = x + O(x^5) at the bias, rising everywhere, and bounded by its clamps."""
    x = np.linspace(-3, 3, 6001)
    u = fit.clamp(x, 0.2, 0.3)
    assert np.all(np.diff(u) > 0)
    assert u.min() > -0.2 and u.max() < 0.3
    for x0, lim in ((-1e-2, 0.2), (1e-2, 0.3)):      # u/x - 1 = -(x/X)^4/4 + ...
        assert fit.clamp(np.array(x0), 0.2, 0.3) / x0 - 1 == pytest.approx(-(x0 / lim) ** 4 / 4,
                                                                            rel=1e-5)


# ---- the compiled model in ngspice ----

def run_model(tmp_path, params, lines):
    assert NGSPICE, "ngspice is not on PATH"
    assert OPENVAF, "openvaf is not on PATH"
    res = subprocess.run([OPENVAF, str(ROOT / "model" / "blolad.va"), "-o",
                          str(tmp_path / "blolad.osdi")], capture_output=True, text=True,
                         check=False)
    assert res.returncode == 0, res.stdout + res.stderr
    (tmp_path / "params.inc").write_text(fit.model_card("amp", params))
    deck = ["* blolad_amp alone", ".include params.inc",
            "Namp g1 d1 0 0 g2 d2 pk 0 gx 0 amp", *lines[0], ".control", "pre_osdi blolad.osdi",
            "set num_threads=1", "set numdgt=15", *lines[1], ".endc", ".end"]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    res = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120, check=False)
    log = res.stdout + res.stderr
    assert res.returncode == 0 and "error" not in log.lower(), log
    return {ln.split("=")[0].strip(): float(ln.split("=")[1]) for ln in log.splitlines()
            if ln.startswith("fig_")}


def model_params():
    p = {"gm1": TAYLOR1[(1, 0)], "go1": TAYLOR1[(0, 1)]}
    p.update({f"a{j}{k}_1": a for (j, k), a in TAYLOR1.items() if j + k > 1})
    p.update(cgs1=CAPS["cgs1"], cbc=CAPS["cbc"], cl1=CAPS["cl1"], rx=RX, cx=CAPS["cx"],
             cxd=CAPS["cxd"], gm2=TAYLOR2[(1, 0)], go2=TAYLOR2[(0, 1)])
    p.update({f"a{j}{k}_2": a for (j, k), a in TAYLOR2.items() if j + k > 1})
    p.update({k: CAPS[k] for k in ("cgs2", "cgd2", "cd2", "cpk")}, rl2=RL2, rd=RD)
    p.update(gamma1=GAMMA1, kf1=KF1, ef1=EF1, rl1=RL1, gamma2=GAMMA2, kf2=KF2, ef2=EF2)
    return p


def test_model_dc_current_is_its_taylor_series(tmp_path):
    x1, y1, x2, y2 = 0.031, -0.117, -0.044, 0.083
    fig = run_model(tmp_path, model_params(), (
        [f"Vg1 g1 0 {x1}", f"Vd1 d1 0 {y1}", f"Vg2 g2 0 {x2}", f"Vd2 d2 0 {y2}", "Vpk pk 0 0"],
        ["op", "let a = -i(Vd1)", "let b = -i(Vd2) - i(Vpk)", 'echo "fig_i1 = $&a"',
         'echo "fig_i2 = $&b"']))
    assert fig["fig_i1"] == pytest.approx(poly(TAYLOR1, x1, y1), rel=ECHO_REL)
    assert fig["fig_i2"] == pytest.approx(poly(TAYLOR2, x2, y2), rel=ECHO_REL)


def test_model_rl1_returns_to_sup1(tmp_path):
    """RL1's current, V(d1, sup1)/rl1, flows into sup1; the source net takes the rest of the
    fitted current, so that with sup1 and s1 joined the current at d1 is the series alone."""
    x1, y1 = 0.012, -0.05
    fig = run_model(tmp_path, model_params(), (
        [f"Vg1 g1 0 {x1}", f"Vd1 d1 0 {y1}", "Vs1 s1 0 0", "Vsup sup1 0 0", "Vg2 g2 0 0",
         "Vd2 d2 0 0", "Vpk pk 0 0", "Namq g1 d1 s1 sup1 g2 d2 pk 0 gx 0 amp"],
        ["op", "let a = i(Vs1)", "let b = i(Vsup)", 'echo "fig_is = $&a"',
         'echo "fig_isup = $&b"']))
    assert fig["fig_isup"] == pytest.approx(y1 / RL1, rel=ECHO_REL)
    assert fig["fig_is"] == pytest.approx(poly(TAYLOR1, x1, y1) - y1 / RL1, rel=ECHO_REL)


def test_model_current_past_the_bias(tmp_path):
    """With the terms past the bias and the clamps, far outside the grid too: the model's DC
    current is sum a_jk u^j v^k + sum b_jk u^j v^k in the clamped voltages."""
    p = model_params()
    for stage, beyond in (("1", BEYOND1), ("2", BEYOND2)):
        p.update({f"b{j}{k}_{stage}": b for (j, k), b in beyond.items()})
        p.update(zip((f"xlo{stage}", f"xhi{stage}", f"ylo{stage}", f"yhi{stage}"), clamps(stage)))
    x1, y1, x2, y2 = 0.093, -0.61, -0.47, 0.22
    fig = run_model(tmp_path, p, (
        [f"Vg1 g1 0 {x1}", f"Vd1 d1 0 {y1}", f"Vg2 g2 0 {x2}", f"Vd2 d2 0 {y2}", "Vpk pk 0 0"],
        ["op", "let a = -i(Vd1)", "let b = -i(Vd2) - i(Vpk)", 'echo "fig_i1 = $&a"',
         'echo "fig_i2 = $&b"']))
    i1 = wide_current("1", TAYLOR1, BEYOND1, np.array(x1), np.array(y1))
    i2 = wide_current("2", TAYLOR2, BEYOND2, np.array(x2), np.array(y2))
    assert fig["fig_i1"] == pytest.approx(float(i1), rel=ECHO_REL)
    assert fig["fig_i2"] == pytest.approx(float(i2), rel=ECHO_REL)


def test_model_y_parameters_and_load(tmp_path):
    """Y21 of stage 1 (gm1 - jw CBC), Y11 (Cpi1 + CBC), Y22 (go1 + jw (CBC + CL1)), and stage 2's
    d2 and pk with RL2 and Rd, at 1.6 GHz."""
    f = 1.6e9
    w = 2 * np.pi * f
    fig = run_model(tmp_path, model_params(), (
        ["Vg1 g1 0 dc 0 ac 1", "Vd1 d1 0 dc 0", "Vg2 g2 0 dc 0", "Vd2 d2 0 dc 0 ac 1",
         "Vpk pk 0 dc 0"],
        [f"ac lin 1 {f} {f}", "let y11 = -i(Vg1)", "let y21 = -i(Vd1)", "let ydd = -i(Vd2)",
         "let ypd = -i(Vpk)",
         *[f'let {n}r = real({n})' for n in ("y11", "y21", "ydd", "ypd")],
         *[f'let {n}i = imag({n})' for n in ("y11", "y21", "ydd", "ypd")],
         *[f'echo "fig_{n}{p} = ${"&"}{n}{p}"' for n in ("y11", "y21", "ydd", "ypd")
           for p in "ri"]]))
    c = CAPS
    assert fig["fig_y11i"] == pytest.approx(w * (c["cgs1"] + c["cbc"]), rel=ECHO_REL)
    assert fig["fig_y21r"] == pytest.approx(TAYLOR1[(1, 0)], rel=ECHO_REL)
    assert fig["fig_y21i"] == pytest.approx(-w * c["cbc"], rel=ECHO_REL)
    assert fig["fig_yddr"] == pytest.approx(TAYLOR2[(0, 1)] + 1 / RL2, rel=ECHO_REL)
    assert fig["fig_yddi"] == pytest.approx(w * (c["cgd2"] + c["cd2"]), rel=ECHO_REL)
    assert fig["fig_ypdr"] == pytest.approx(-1 / RL2, rel=ECHO_REL)


def test_model_deselected_gate_bus(tmp_path):
    """gx, the deselected branch's gate bus: its shunt rx and cx to ground, cxd to d1 (the
    branch's feedback MIM with the off device's Cgd), at 1.6 GHz; nothing of it at g1."""
    f = 1.6e9
    w = 2 * np.pi * f
    fig = run_model(tmp_path, model_params(), (
        ["Vg1 g1 0 dc 0", "Vd1 d1 0 dc 0", "Vg2 g2 0 dc 0", "Vd2 d2 0 dc 0", "Vpk pk 0 dc 0",
         "Vgx gx 0 dc 0 ac 1"],
        [f"ac lin 1 {f} {f}", "let yxx = -i(Vgx)", "let ydx = -i(Vd1)", "let ygx = -i(Vg1)",
         *[f'let {n}r = real({n})' for n in ("yxx", "ydx", "ygx")],
         *[f'let {n}i = imag({n})' for n in ("yxx", "ydx", "ygx")],
         *[f'echo "fig_{n}{p} = ${"&"}{n}{p}"' for n in ("yxx", "ydx", "ygx") for p in "ri"]]))
    c = CAPS
    assert fig["fig_yxxr"] == pytest.approx(1 / RX, rel=ECHO_REL)
    assert fig["fig_yxxi"] == pytest.approx(w * (c["cx"] + c["cxd"]), rel=ECHO_REL)
    assert fig["fig_ydxi"] == pytest.approx(-w * c["cxd"], rel=ECHO_REL)
    assert fig["fig_ydxr"] == pytest.approx(0, abs=1e-12)
    assert fig["fig_ygxi"] == pytest.approx(0, abs=1e-12)


def test_model_shunt_returns_to_sx(tmp_path):
    """The deselected bus's shunt rx returns to sx, its capacitance cx to s1."""
    f = 1.6e9
    fig = run_model(tmp_path, model_params(), (
        ["Vgx gx 0 dc 0 ac 1", "Vs1 s1 0 dc 0", "Vsx sx 0 dc 0", "Vg1 g1 0 dc 0", "Vd1 d1 0 dc 0",
         "Vg2 g2 0 dc 0", "Vd2 d2 0 dc 0", "Vpk pk 0 dc 0", "Namq g1 d1 s1 0 g2 d2 pk 0 gx sx amp"],
        [f"ac lin 1 {f} {f}", "let a = real(i(Vsx))", "let b = imag(i(Vsx))",
         "let c = real(i(Vs1))", 'echo "fig_sxr = $&a"', 'echo "fig_sxi = $&b"',
         'echo "fig_s1r = $&c"']))
    assert fig["fig_sxr"] == pytest.approx(1 / RX, rel=ECHO_REL)
    assert fig["fig_sxi"] == pytest.approx(0, abs=1e-12)
    assert fig["fig_s1r"] == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("f", [0.8e9, 2.5e9])
def test_model_noise_sources(tmp_path, f):
    """The short-circuit noise currents at d1 (M1 white and flicker, RL1), d2 (M2, RL2), pk
    (RL2, Rd) and gx (the deselected branch's shunt), each copied into a noiseless 1 ohm, at both
    band edges."""
    fig = run_model(tmp_path, model_params(), (
        ["Vg1 g1 0 dc 0 ac 1", "Vd1 d1 0 dc 0", "Vg2 g2 0 dc 0", "Vd2 d2 0 dc 0", "Vpk pk 0 dc 0",
         "Vgx gx 0 dc 0", "F1 0 n1 Vd1 1", "R1 n1 0 1 noisy=0", "F2 0 n2 Vd2 1",
         "R2 n2 0 1 noisy=0", "F3 0 n3 Vpk 1", "R3 n3 0 1 noisy=0", "F4 0 n4 Vgx 1",
         "R4 n4 0 1 noisy=0", ".temp 27"],
        ["option sparse",
         *[ln for n in (1, 2, 3, 4) for ln in (
             f"noise v(n{n}) Vg1 lin 1 {f} {f}",
             f"let s{n} = onoise_spectrum^2", f'echo "fig_s{n} = $&s{n}"')]]))
    kt4 = 4 * K_B * 300.15
    assert fig["fig_s1"] == pytest.approx(
        kt4 * (GAMMA1 * TAYLOR1[(1, 0)] + 1 / RL1) + flicker(f, KF1, EF1), rel=1e-3)
    assert fig["fig_s2"] == pytest.approx(
        kt4 * (GAMMA2 * TAYLOR2[(1, 0)] + 1 / RL2) + flicker(f, KF2, EF2), rel=1e-3)
    assert fig["fig_s3"] == pytest.approx(kt4 * (1 / RL2 + 1 / RD), rel=1e-3)
    assert fig["fig_s4"] == pytest.approx(kt4 / RX, rel=1e-3)


# ---- bench.py's own checks ----

def test_model_deck_stimulus_is_the_twotone_bench():
    bench.check_stimulus()


def test_model_deck_stimulus_mismatch_fails(tmp_path, monkeypatch):
    text = (ROOT / "model" / "model.sp").read_text().replace("sin(0 11.25m 1.8g)",
                                                              "sin(0 11.25m 1.9g)")
    (tmp_path / "model.sp").write_text(text)
    monkeypatch.setattr(bench, "HERE", str(tmp_path))
    with pytest.raises(bench.BenchError, match="differs from benches/twotone.sp"):
        bench.check_stimulus()


def test_model_noise_deck_is_the_noise_bench():
    bench.check_noise_stimulus()


def test_model_noise_deck_mismatch_fails(tmp_path, monkeypatch):
    text = (ROOT / "model" / "noise.sp").read_text().replace("lin 171 800meg", "lin 86 800meg")
    (tmp_path / "noise.sp").write_text(text)
    monkeypatch.setattr(bench, "HERE", str(tmp_path))
    with pytest.raises(bench.BenchError, match="differs from benches/noise.sp"):
        bench.check_noise_stimulus()


def test_model_noise_failed_run_fails(tmp_path):
    """A noise deck that cannot run (here no header) fails the bench, with no figure."""
    assert NGSPICE, "ngspice is not on PATH"
    missing = str(tmp_path / "none.spice")
    with pytest.raises(bench.BenchError, match="ngspice noise.sp failed"):
        bench.noise_figures(str(tmp_path), missing, missing)


def test_model_compress_deck_is_the_compress_bench():
    bench.check_compress_stimulus()


def test_model_compress_deck_mismatch_fails(tmp_path, monkeypatch):
    text = (ROOT / "model" / "compress.sp").read_text().replace("126.2m 200m", "126.2m 178m")
    (tmp_path / "compress.sp").write_text(text)
    (tmp_path / "model.sp").write_text((ROOT / "model" / "model.sp").read_text())
    monkeypatch.setattr(bench, "HERE", str(tmp_path))
    with pytest.raises(bench.BenchError, match="differs from benches/compress.sp"):
        bench.check_compress_stimulus()


def test_gain_rise():
    """The largest step up of the gain, over the levels up to P1dB + 5 dB only."""
    pts = [(-35.0, 17.4), (-32.0, 17.38), (-29.0, 17.39), (-26.0, 17.2), (-23.0, 16.9),
           (-20.0, 16.4), (-17.0, 15.4), (-14.0, 13.7), (-10.0, 16.0)]
    assert bench.gain_rise(pts, -20.2) == pytest.approx(0.01)
    assert bench.gain_rise(pts, -15.0) == pytest.approx(2.3)
    assert bench.gain_rise(sorted(pts, key=lambda p: p[0])[:2], -30.0) == 0.0


@pytest.mark.parametrize("band, amp, feeds", [
    (0, "Namp g1m d1 gs1 vd1 g2m d2 pks gs2 g1b vssinbc amp", ("Vfs vf1s vb1 0", "Vfo vf1b gs1 0")),
    (1, "Namp g1bm d1 glb vd1 g2m d2 pks gs2 g1 vssinc amp", ("Vfs vf1b vb1 0", "Vfo vf1s gs1 0")),
])
def test_top_model_replaces_the_five_blocks(tmp_path, band, amp, feeds):
    """Each band: the model on the selected device's gates and source net, gx on the other
    branch's bus, the selected feed on vb1 and the other pulled down; branch_lb's feed cell in
    branch_lb's place; the wires to the cells taken in stay."""
    bench.top_model(str(tmp_path / "top.sp"), band)
    text = (tmp_path / "top.sp").read_text()
    assert amp in text
    assert all(ln in text for ln in feeds)
    assert "Xlbf ladbc g1b g1bm vf1bc d1b glb branch_lb_feed" in text
    assert "Lwd1b d1 d1bw" in text and "Lwg1b g1bt g1bw" in text and "Lvssin vssinc" in text
    assert "Vb1 vb1b gb 0" in text and "Vb2 vb2b gb 0" in text
    for cell in ("stage1", "stage2", "bias", "ctl", "branch_lb"):
        assert not any(ln.split() and ln.split()[-1] == cell for ln in text.splitlines()
                       if not ln.startswith("*"))
    assert "RgM1 g1 g1m" in text and "RgM1b g1b g1bm" in text and "XLpk vdd pk coil" in text
    assert "Xladb rfin_lb ladb vssin_lb ladder_lb" in text
    assert text.rstrip().endswith(".ends blolad")


def test_top_model_bands_differ():
    """The two bands' tops are not one circuit."""
    assert bench.band_nets(bench.read_top()[0], 0) != bench.band_nets(bench.read_top()[0], 1)


def test_top_model_missing_block_fails(tmp_path, monkeypatch):
    top = "\n".join(ln for ln in (ROOT / "blocks" / "blolad.sp").read_text().splitlines()
                    if not ln.startswith("Xs2"))
    (tmp_path / "blolad.sp").write_text(top + "\n")
    monkeypatch.setattr(bench, "TOP", str(tmp_path / "blolad.sp"))
    with pytest.raises(bench.BenchError, match="no instance of stage2"):
        bench.top_model(str(tmp_path / "top.sp"))


@pytest.mark.parametrize("old, new", [
    ("Lwd1b d1 d1bw 45p", "Lwd1b d1x d1bw 45p"),                 # d1b off d1
    ("Lwg1t g1 g1tw 10p", "Lwg1t g1x g1tw 10p"),                 # Ta's bus off g1
    ("Rwg1b g1bw g1b 1.86", "Rwg1b g1bw g1bx 1.86"),             # Tb's bus off g1b
    ("Rvssin vssinw vssin 4.87", "Rvssin vssinw vss 4.87"),      # Ta's return off its pin
    ("Lwd1t d1 d1tw 2p", "Lwd1t d1x d1tw 2p"),                   # the trim's strap off d1
])
def test_top_model_cells_not_joined_fails(tmp_path, monkeypatch, old, new):
    """stage1, branch_lb and ctl must meet on d1 and the gate buses, each directly or through one
    drawn wire, and the shunts' returns must reach their pins."""
    top = (ROOT / "blocks" / "blolad.sp").read_text()
    assert old in top
    (tmp_path / "blolad.sp").write_text(top.replace(old, new))
    monkeypatch.setattr(bench, "TOP", str(tmp_path / "blolad.sp"))
    with pytest.raises(bench.BenchError, match="not joined"):
        bench.top_model(str(tmp_path / "top.sp"))


def test_wired():
    """One net, or the two ends of a chain of at most two series L and R elements."""
    lines = ["La a aw 10p", "Ra aw b 1", "Ca b 0 1f", "Rb b c 1", "Cx c d 1f"]
    assert bench.wired(lines, "a", "a") and bench.wired(lines, "a", "b")
    assert bench.wired(lines, "b", "a")
    assert not bench.wired(lines, "a", "c")      # three elements
    assert not bench.wired(lines, "c", "d")      # a capacitor is no wire


def test_top_model_more_on_the_gate_fails(tmp_path, monkeypatch):
    """The model sits on M1's gate net behind RgM1; the top must hold nothing else there."""
    top = (ROOT / "blocks" / "blolad.sp").read_text().replace(
        "\n.ends blolad", "\nCx g1m gs1 1f\n.ends blolad")
    (tmp_path / "blolad.sp").write_text(top)
    monkeypatch.setattr(bench, "TOP", str(tmp_path / "blolad.sp"))
    with pytest.raises(bench.BenchError, match="Rg, alone on g1m"):
        bench.top_model(str(tmp_path / "top.sp"))
    bench.top_model(str(tmp_path / "top.sp"), 1)          # the low band's gate is another net


BRANCH_CELL = """.subckt branch_lb lad g1 g1m vf d1 vss
XCc1a g1 lad sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRf1 vf g1 vss sky130_fd_pr__res_high_po w=0.35 l=30
XM1 d1 g1m vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=207 mult=207
+ ad=0.39 as=0.39 pd=2.39 ps=2.39
XMD1 d1 vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=9 mult=9
C1 d1 vss 1.5f
XCF g1 d1 sky130_fd_pr__cap_mim_m3_1 w=12 l=12
.ends branch_lb
"""


def test_passives_keeps_ladders_couple_coil_and_the_branch_feed(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text("* cells\n.subckt couple a b\nC1 a b 1p\n.ends couple\n"
                   ".subckt stage1 g d v s\nR1 d v 1k\n.ends stage1\n"
                   ".subckt coil p n l=1n\nLc p n {l}\n.ends coil\n"
                   ".subckt ladder a b c\nXL1 a c coil l=2n\n.ends ladder\n"
                   ".subckt ladder_lb a b c\nXL1 a c coil l=9n\n.ends ladder_lb\n" + BRANCH_CELL)
    bench.passives(str(net), str(tmp_path / "p.spice"))
    text = (tmp_path / "p.spice").read_text()
    for cell in ("ladder", "ladder_lb", "couple", "coil", "branch_lb_feed lad g1 g1m vf d1 vss"):
        assert f".subckt {cell}" in text
    assert "stage1" not in text and "XM1" not in text and "XCF" not in text
    net.write_text("* cells\n.subckt couple a b\nC1 a b 1p\n.ends couple\n")
    with pytest.raises(bench.BenchError, match="no subcircuit ladder, ladder_lb, coil"):
        bench.passives(str(net), str(tmp_path / "p.spice"))


def test_split_branch(tmp_path):
    """M1b (on its gates), its dummies, the d1 stray and CFb (on d1) are the stage part; Cc1b and
    Rf1b the feed part; each part's ports are its own."""
    net = tmp_path / "cells.spice"
    net.write_text(BRANCH_CELL)
    stage, feed = bench.split_branch(str(net))
    assert stage.splitlines()[0] == ".subckt branch_lb_stage g1 g1m d1 vss"
    assert [ln.split()[0] for ln in stage.splitlines()[1:-1]] == ["XM1", "XMD1", "C1", "XCF"]
    assert "+ ad=0.39" not in stage and "ad=0.39 as=0.39" in stage     # continuation joined
    assert feed.splitlines()[0] == ".subckt branch_lb_feed lad g1 g1m vf d1 vss"
    assert [ln.split()[0] for ln in feed.splitlines()[1:-1]] == ["XCc1a", "XRf1"]


def test_split_branch_strays_to_the_input_stay_netlist(tmp_path):
    """An extracted capacitor from d1 or M1b's gates to the input or the feed goes to the feed
    part, beside the fit, which never sees the input."""
    net = tmp_path / "cells.spice"
    net.write_text(BRANCH_CELL.replace("C1 d1 vss 1.5f", "C1 d1 vss 1.5f\nCw2 d1 lad 0.1f\n"
                                       "Cw3 g1m vf 0.2f"))
    stage, feed = bench.split_branch(str(net))
    assert "Cw2" not in stage and "Cw3" not in stage
    assert [ln.split()[0] for ln in feed.splitlines()[1:-1]] == ["XCc1a", "XRf1", "Cw2", "Cw3"]


@pytest.mark.parametrize("old, new, match", [
    ("XMD1 d1 vss vss vss", "XMD1 d1 lad vss vss", "branch_lb_stage would need lad"),
    (".subckt branch_lb lad g1 g1m vf d1 vss", ".subckt branch_lb lad g1 g1m d1 vss", "ports"),
    ("C1 d1 vss 1.5f", "B1 d1 vss v=0", "cannot read"),
])
def test_split_branch_garbled_fails(tmp_path, old, new, match):
    net = tmp_path / "cells.spice"
    net.write_text(BRANCH_CELL.replace(old, new))
    with pytest.raises(bench.BenchError, match=match):
        bench.split_branch(str(net))


CTL_CELL = """.subckt ctl band vb1 vf1 vf1b g1 g1b d1 vdd vss vssin vssin_lb
XRpda band pdm vss sky130_fd_pr__res_high_po w=0.35 l=30
XMPi bandb band vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
XMNi bandb band vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
XSa vf1 bandb vb1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=10 mult=10
XTa g1 band vssin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=10 mult=10
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XTb g1b bandb vssin_lb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 m=10 mult=10
XCtrim d1 dtrim sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XStrim dtrim band vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=4 mult=4
C1 dtrim vss 0.5f
.ends ctl
"""


def test_ctl_load(tmp_path):
    """ctl's shunts with their returns and the d1 trim with its switch behind the MIM (an inner
    node followed), their gates the band pin and the inverter's output as ports; not the
    inverter, pull-down or feed switch."""
    net = tmp_path / "cells.spice"
    net.write_text(CTL_CELL)
    lines = bench.ctl_load(str(net)).splitlines()
    assert lines[0] == ".subckt ctl_load g1 g1b d1 band bandb vss vssin vssin_lb"
    assert [ln.split()[0] for ln in lines[1:-1]] == ["XTa", "XTb", "XCtrim", "XStrim", "C1"]
    assert "ad=1.16" in lines[1]


def test_ctl_load_stray_to_another_port(tmp_path):
    """An extracted capacitor from d1 or a gate bus to another of ctl's ports (held at DC) goes
    to vss; a device there is no load of stage 1 and fails."""
    net = tmp_path / "cells.spice"
    net.write_text(CTL_CELL.replace("C1 dtrim vss 0.5f", "C1 dtrim vss 0.5f\nC2 d1 vdd 0.3f"))
    lines = bench.ctl_load(str(net)).splitlines()
    assert "C2 d1 vss 0.3f" in lines


@pytest.mark.parametrize("old, new, match", [
    ("XTa g1 band vssin", "XTa g1 bandc vssin", "not two shunts"),      # an inner gate that is
    ("XTa g1 band vssin", "XTa g1 band vdd", "reach vdd"),              # not bandb; the supply
    ("XTb g1b bandb vssin_lb vss", "XTb vf1b bandb vssin_lb vss", "one inverse"),  # no g1b shunt
    ("XStrim dtrim band vss", "XStrim dtrim band vb1", "reach vb1"),    # the trim to the feed
    ("XCtrim d1 dtrim", "XCtrim vdd dtrim", "and a trim"),              # no trim on d1
    (" vss vssin vssin_lb\n", " vss vssin\n", "ports"),
])
def test_ctl_load_unlike_fails(tmp_path, old, new, match):
    net = tmp_path / "cells.spice"
    assert old in CTL_CELL
    net.write_text(CTL_CELL.replace(old, new))
    with pytest.raises(bench.BenchError, match=match):
        bench.ctl_load(str(net))


def test_s21_lines():
    """The centre first, into a new file, then each edge appended; the band's own frequencies."""
    lines = bench.s21_lines(1, "model", "e1", "s.txt").splitlines()
    assert lines[0] == "ac lin 1 6e+08 6e+08"
    assert lines[2] == 'echo "s21_model_db = $&s21" > s.txt'
    assert lines[3] == "ac lin 1 4e+08 4e+08" and lines[5].endswith(">> s.txt")
    assert lines[8] == 'echo "s21_model_0g8_db = $&s21" >> s.txt'
    assert bench.s21_lines(0, "transistor", "e1", "a.txt").splitlines()[0] == (
        "ac lin 1 1.6e+09 1.6e+09")


def test_gain_err():
    """The largest model - transistor gain gap up to P1dB + 5 dB; unequal levels fail."""
    pts = [(-35.0, 17.4), (-20.0, 16.4), (-14.0, 13.7), (-10.0, 9.9)]
    pts_t = [(-35.0, 17.42), (-20.0, 16.3), (-14.0, 13.9), (-10.0, 10.2)]
    assert bench.gain_err(pts, pts_t, -20.2) == pytest.approx(0.1)
    assert bench.gain_err(pts, pts_t, -19.0) == pytest.approx(0.2)
    with pytest.raises(bench.BenchError, match="levels differ"):
        bench.gain_err(pts, pts_t[:3] + [(-11.0, 10.2)], -20.2)


def test_failed_part_leaves_its_figures_out():
    """A part that fails (here the compression) is named and leaves only its own figures out."""
    missed = []

    def broken():
        raise bench.spectrum.MeasureError("the two smallest levels differ")

    assert bench.part("compression", missed, broken) == []
    assert bench.part("noise", missed, lambda: [("nf_err_db", 0.1)]) == [("nf_err_db", 0.1)]
    assert missed == ["compression: the two smallest levels differ"]
