"""Tests of tools/spectrum.py: coherent tones, IIP3 with its slope checks, tone gain and ringing on
signals with known answers; the worst side or tone picked in both orders; missing and garbled
inputs; and tests/cases/spectrum_cubic.sp, a memoryless cubic in ngspice with a closed-form IIP3."""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import spectrum  # noqa: E402
from spectrum import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "spectrum.py"
NGSPICE = shutil.which("ngspice")
TWO_PI = 2 * np.pi
H = 2.5e-12                        # the benches' output grid
F1, F2 = 1.6e9, 1.8e9
FLO, FHI = 2 * F1 - F2, 2 * F2 - F1
W0, W1 = spectrum.TWOTONE_WINDOW


def grid(t_start, t_stop, h=H):
    return t_start + h * np.arange(int(round((t_stop - t_start) / h)) + 1)


def write_wrdata(path, columns):
    """Write {name: array} as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    with open(path, "w") as fh:
        fh.write(" " + "  ".join(f"{n:<22}" for n in names) + "\n")
        np.savetxt(fh, data, fmt="% .15e", delimiter="  ")


def emf_dbm(amp):
    return 10 * math.log10(amp ** 2 / 400 / 1e-3)


def ip3_dbm_closed_form(a, c):
    """IIP3 of y = a x + c x^3 for x the matched input port voltage: x_ip3^2 = 4a / (3|c|)."""
    x2 = 4 * a / (3 * abs(c))
    return 10 * math.log10(x2 / (2 * 50) / 1e-3)


# ---- coherent tone amplitude ----

def test_tone_amplitude_and_phase_exact():
    t = grid(0, 30e-9)
    x = (0.25 + 0.3 * np.cos(TWO_PI * F1 * (t - W0) + 0.7) + 0.05 * np.sin(TWO_PI * F2 * t)
         + 1e-3 * np.cos(TWO_PI * FLO * t))
    a = spectrum.tone(t, x, F1, W0, W1)
    assert abs(a - 0.3 * np.exp(0.7j)) < 1e-12
    assert abs(abs(spectrum.tone(t, x, F2, W0, W1)) - 0.05) < 1e-12
    assert abs(abs(spectrum.tone(t, x, FLO, W0, W1)) - 1e-3) < 1e-12
    assert abs(spectrum.tone(t, x, FHI, W0, W1)) < 1e-12     # no leakage into an empty bin


def test_tone_not_coherent_fails():
    t = grid(0, 30e-9)
    x = np.sin(TWO_PI * 1.625e9 * t)
    with pytest.raises(MeasureError, match="coherent"):
        spectrum.tone(t, x, 1.625e9, W0, W1)         # 32.5 periods in 20 ns


def test_tone_nonuniform_samples_fail():
    t = grid(0, 30e-9)
    t[5000] += 0.3 * H                               # one raw, off-grid point in the window
    with pytest.raises(MeasureError, match="not uniform"):
        spectrum.tone(t, np.sin(TWO_PI * F1 * t), F1, W0, W1)


@pytest.mark.parametrize("t_start,t_stop", [(0, 25e-9), (12e-9, 30e-9), (31e-9, 40e-9)])
def test_tone_window_not_covered_fails(t_start, t_stop):
    t = grid(t_start, t_stop)
    with pytest.raises(MeasureError):
        spectrum.tone(t, np.sin(TWO_PI * F1 * t), F1, W0, W1)


def test_tone_window_start_off_grid_fails():
    t = grid(0, 30e-9) + 0.5 * H
    with pytest.raises(MeasureError, match="no sample at the window start"):
        spectrum.tone(t, np.sin(TWO_PI * F1 * t), F1, W0, W1)


def test_tone_above_nyquist_fails():
    t = grid(0, 30e-9, h=0.4e-9)
    with pytest.raises(MeasureError, match="Nyquist"):
        spectrum.tone(t, np.sin(TWO_PI * F1 * t), 1.6e9, W0, W1)


def test_power_conventions():
    # 0 dBm available: EMF amplitude sqrt(8 * 50 * 1 mW); 0 dBm into 50 ohm: sqrt(2 * 50 * 1 mW).
    assert spectrum.available_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0, abs=1e-12)
    assert spectrum.load_dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0, abs=1e-12)
    assert spectrum.available_dbm(0.02) == pytest.approx(-30, abs=1e-12)
    # Transducer gain: V_out against E/2, so V_out = E/2 is 0 dB and V_out = E is +6.02 dB.
    assert spectrum.transducer_gain_db(0.5, 1.0) == pytest.approx(0, abs=1e-12)
    assert spectrum.transducer_gain_db(1.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        spectrum.available_dbm(0.0)


# ---- IIP3 ----

def cubic_run(amp, a, c, t=None, f1=F1, f2=F2):
    """Two tones of EMF amplitude amp behind 50 ohm into a matched cubic y = a x + c x^3."""
    t = grid(0, 30e-9) if t is None else t
    e = amp * (np.sin(TWO_PI * f1 * t) + np.sin(TWO_PI * f2 * t))
    x = e / 2
    return t, e, a * x + c * x ** 3


def cubic_expected(amp, a, c):
    """What the measurement must give for the cubic, compression term included."""
    x = amp / 2
    fund = abs(a + 2.25 * c * x ** 2) * x        # a x + (3/4 + 3/2) c x^3 at each tone
    im3 = 0.75 * abs(c) * x ** 3
    return emf_dbm(amp) + 10 * math.log10(fund / im3)


@pytest.mark.parametrize("c", [-168.65, 168.65, -20.0])
def test_iip3_cubic_known_answer(c):
    a = 4.0
    levels = [spectrum.twotone_level(*cubic_run(amp, a, c), F1, F2, W0, W1)
              for amp in (0.02, 0.01)]
    r = spectrum.iip3(levels)
    assert r["iip3_dbm"] == pytest.approx(cubic_expected(0.02, a, c), abs=1e-6)
    assert r["iip3_dbm"] == pytest.approx(ip3_dbm_closed_form(a, c), abs=0.1)
    assert r["pin_dbm"] == pytest.approx(-30, abs=1e-9)
    assert r["im3_slope"] == pytest.approx(3, abs=0.01)
    assert r["fund_slope"] == pytest.approx(1, abs=0.02)     # compression: 0.99 at c = -168.65
    assert r["gain_1g6_db"] == pytest.approx(20 * math.log10(a), abs=0.1)
    assert r["im3_lo_dbc"] == pytest.approx(r["im3_hi_dbc"], abs=1e-6)


def test_iip3_levels_in_either_order():
    a, c = 4.0, -168.65
    levels = [spectrum.twotone_level(*cubic_run(amp, a, c), F1, F2, W0, W1)
              for amp in (0.01, 0.02)]
    assert spectrum.iip3(levels)["iip3_dbm"] == pytest.approx(cubic_expected(0.02, a, c), abs=1e-6)


def tone_level(amp, g1, g2, k_lo, k_hi, p_lo=3.0, p_hi=3.0):
    """Output with gains g1, g2 at the tones and IM3 of k * (amp/2)^p at 1.4 and 2.0 GHz."""
    t = grid(0, 30e-9)
    x = amp / 2
    e = amp * (np.sin(TWO_PI * F1 * t) + np.sin(TWO_PI * F2 * t))
    y = (g1 * x * np.sin(TWO_PI * F1 * t) + g2 * x * np.sin(TWO_PI * F2 * t)
         + k_lo * x ** p_lo * np.cos(TWO_PI * FLO * t) + k_hi * x ** p_hi * np.cos(TWO_PI * FHI * t))
    return spectrum.twotone_level(t, e, y, F1, F2, W0, W1)


@pytest.mark.parametrize("worse", ["lo", "hi"])
def test_iip3_takes_worse_side_with_its_own_fundamental(worse):
    g1, g2 = 4.0, 2.5                      # unequal fundamentals: the wrong one moves the answer
    k_big, k_small = 60.0, 15.0
    k_lo, k_hi = (k_big, k_small) if worse == "lo" else (k_small, k_big)
    r = spectrum.iip3([tone_level(amp, g1, g2, k_lo, k_hi) for amp in (0.02, 0.01)])
    x = 0.01
    dbc_lo = 20 * math.log10(k_lo * x ** 3 / (g1 * x))
    dbc_hi = 20 * math.log10(k_hi * x ** 3 / (g2 * x))
    assert r["im3_lo_dbc"] == pytest.approx(dbc_lo, abs=1e-6)
    assert r["im3_hi_dbc"] == pytest.approx(dbc_hi, abs=1e-6)
    want = -30 - (dbc_lo if worse == "lo" else dbc_hi) / 2
    assert r["iip3_dbm"] == pytest.approx(want, abs=1e-6)
    assert r["iip3_dbm"] == pytest.approx(-30 - max(dbc_lo, dbc_hi) / 2, abs=1e-6)


def test_iip3_worse_side_decided_in_dbc_not_absolute():
    # The hi IM3 is larger in absolute terms, but against its much larger fundamental it is the
    # better side: the lo side (higher dBc) gives the figure.
    r = spectrum.iip3([tone_level(amp, 1.0, 10.0, 20.0, 60.0) for amp in (0.02, 0.01)])
    assert r["im3_lo_dbc"] > r["im3_hi_dbc"]
    assert r["iip3_dbm"] == pytest.approx(-30 - r["im3_lo_dbc"] / 2, abs=1e-9)


@pytest.mark.parametrize("p_lo,p_hi,ok", [(3.4, 3.0, True), (2.6, 3.0, True), (3.6, 3.0, False),
                                         (3.0, 2.4, False), (1.0, 3.0, False), (3.0, 5.0, False)])
def test_iip3_im3_slope_check(p_lo, p_hi, ok):
    levels = [tone_level(amp, 4.0, 4.0, 30.0 * 0.01 ** (3 - p_lo), 30.0 * 0.01 ** (3 - p_hi),
                         p_lo, p_hi) for amp in (0.02, 0.01)]
    if ok:
        spectrum.iip3(levels)
    else:
        with pytest.raises(MeasureError, match="IM3"):
            spectrum.iip3(levels)


@pytest.mark.parametrize("ratio_db,ok", [(6.0 * 0.85, True), (6.0 * 0.75, False), (6.0 * 1.25, False)])
def test_iip3_fundamental_slope_check(ratio_db, ok):
    # The weaker level's fundamental gain moves so that the fundamental rises ratio_db over 6 dB.
    strong = tone_level(0.02, 4.0, 4.0, 30.0, 30.0)
    g_weak = 4.0 * 10 ** ((6.0206 - ratio_db) / 20)
    weak = tone_level(0.01, g_weak, g_weak, 30.0 * (g_weak / 4.0), 30.0 * (g_weak / 4.0))
    if ok:
        spectrum.iip3([strong, weak])
    else:
        with pytest.raises(MeasureError, match="fundamental"):
            spectrum.iip3([strong, weak])


def test_iip3_too_little_backoff_fails():
    # IM3 so strong that the tones sit only ~10 dB below the IIP3 they give.
    with pytest.raises(MeasureError, match="below the IIP3"):
        spectrum.iip3([tone_level(amp, 4.0, 4.0, 4e5, 4e5) for amp in (0.02, 0.01)])


def test_iip3_unequal_tones_fail():
    t = grid(0, 30e-9)
    e = 0.02 * np.sin(TWO_PI * F1 * t) + 0.015 * np.sin(TWO_PI * F2 * t)
    with pytest.raises(MeasureError, match="unequal"):
        spectrum.twotone_level(t, e, 4 * e, F1, F2, W0, W1)


def test_iip3_levels_too_close_fail():
    levels = [tone_level(amp, 4.0, 4.0, 30.0, 30.0) for amp in (0.02, 0.0199)]
    with pytest.raises(MeasureError, match="too close"):
        spectrum.iip3(levels)


# ---- tone gain after settling ----

T_ON = spectrum.TONES_ON
GAIN_T = grid(T_ON, T_ON + 200e-9)


def function_data(gains_db, drift=0.0, late_start=None):
    """EMF tones and an output with the given transducer gains; drift: fractional change of
    the output amplitude over the 200 ns; late_start: tones switched on at that time."""
    t = GAIN_T
    amp = 0.632e-3
    e = np.zeros_like(t)
    v = np.zeros_like(t)
    on = np.ones_like(t) if late_start is None else (t >= late_start).astype(float)
    for i, (f, g) in enumerate(zip(spectrum.GAIN_FREQS, gains_db)):
        e += on * amp * np.sin(TWO_PI * f * (t - T_ON))
        v += (on * 10 ** (g / 20) * amp / 2 * (1 + drift * (t - T_ON) / 200e-9)
              * np.sin(TWO_PI * f * (t - T_ON) + 0.4 * (i + 1)))
    return {"time": t, "v(e)": e, "v(p2)": v}


@pytest.mark.parametrize("gains", [(14.2, 12.3, 9.7), (9.7, 12.3, 14.2), (13.0, 8.5, 11.0)])
def test_gain_least_of_three(gains, tmp_path):
    write_wrdata(tmp_path / spectrum.GAIN_FILE, function_data(gains))
    fig = dict(spectrum.cmd_gain(str(tmp_path)))
    assert fig["gain_db"] == pytest.approx(min(gains), abs=1e-6)
    assert [fig["gain_0g8_db"], fig["gain_1g6_db"], fig["gain_2g5_db"]] == pytest.approx(
        list(gains), abs=1e-6)
    assert fig["gain_drift_db"] < 1e-6


def test_gain_not_settled_fails():
    d = function_data((14.0, 12.0, 10.0), drift=2e-3)     # 0.017 dB from window A to B
    with pytest.raises(MeasureError, match="not settled"):
        spectrum.settled_gain(d["time"], d["v(e)"], d["v(p2)"], spectrum.GAIN_FREQS,
                              spectrum.GAIN_WINDOWS)


def test_gain_small_drift_passes():
    d = function_data((14.0, 12.0, 10.0), drift=2e-4)     # 0.0017 dB
    gains, drift = spectrum.settled_gain(d["time"], d["v(e)"], d["v(p2)"], spectrum.GAIN_FREQS,
                                         spectrum.GAIN_WINDOWS)
    assert 0.001 < drift < 0.003
    assert gains[2] == pytest.approx(10.0 + 20 * math.log10(1 + 2e-4 * 170 / 200), abs=2e-4)


def test_gain_tones_missing_from_first_window_fail():
    d = function_data((14.0, 12.0, 10.0), late_start=T_ON + 30e-9)
    with pytest.raises(MeasureError, match="does not run through both"):
        spectrum.settled_gain(d["time"], d["v(e)"], d["v(p2)"], spectrum.GAIN_FREQS,
                              spectrum.GAIN_WINDOWS)


# ---- ringing ----

def kick_data(tau, base=0.0, t_stop=20e-9):
    """A 1 GHz ring from the kick at 1 ns with time constant tau (negative: growing): a crest
    falls on 1 ns, on 14 ns and on 15 ns, so the answers are exact."""
    n = np.arange(int(round(t_stop / H)) + 1)
    t = n * H
    nk = int(round(spectrum.KICK_FIRST / H))
    s = (n - nk) * H                                   # exact time since the kick
    v = np.where(n >= nk, 0.05 * np.exp(-s / tau) * np.cos(TWO_PI * 1e9 * s), 0.0)
    return t, v + base


def test_ring_decaying_known_answer():
    t, v = kick_data(2e-9, base=0.3)
    level, peak, _ = spectrum.ring(t, v, spectrum.KICK_FIRST, *spectrum.RING_WINDOW)
    assert peak == pytest.approx(0.05, rel=1e-9)
    assert level == pytest.approx(20 * math.log10(math.exp(-14e-9 / 2e-9)), abs=1e-6)   # -60.8 dB


def test_ring_growing_is_positive():
    t, v = kick_data(-5e-9)
    level, peak, _ = spectrum.ring(t, v, spectrum.KICK_FIRST, *spectrum.RING_WINDOW)
    # The first peak is the last sample before 15 ns (one step before a crest); the window's
    # largest is the crest at 20 ns: about +8.7 dB.
    s_peak = 14e-9 - H
    peak_want = 0.05 * math.exp(s_peak / 5e-9) * math.cos(TWO_PI * 1e9 * s_peak)
    assert peak == pytest.approx(peak_want, rel=1e-9)
    assert level == pytest.approx(20 * math.log10(0.05 * math.exp(19e-9 / 5e-9) / peak_want),
                                  abs=1e-6)
    assert level > 8


def test_ring_detrended_removes_a_slow_line():
    t, v = kick_data(1e-9)
    slow = np.where(t >= 15e-9 - H / 2, 1e-4 * (1 - (t - 15e-9) / 5e-9), 0.0)
    level, _, detrended = spectrum.ring(t, v + slow, spectrum.KICK_FIRST, *spectrum.RING_WINDOW)
    assert level == pytest.approx(20 * math.log10(1e-4 / 0.05), abs=0.01)
    assert detrended < level - 40


@pytest.mark.parametrize("case", ["short", "no_before", "flat"])
def test_ring_bad_data_fails(case):
    t, v = kick_data(2e-9, t_stop=18e-9 if case == "short" else 20e-9)
    if case == "no_before":
        t, v = t[t >= 1e-9], v[t >= 1e-9]
    if case == "flat":
        v = np.zeros_like(v)
    with pytest.raises(MeasureError):
        spectrum.ring(t, v, spectrum.KICK_FIRST, *spectrum.RING_WINDOW)


# ---- files and the command line ----

def run_cli(*args, env_dir=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        env["SIGNOFF_DIR"] = str(env_dir)
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True, text=True,
                          env=env, cwd=ROOT)


def test_cli_iip3_from_signoff_dir(tmp_path):
    a, c = 4.0, -168.65
    for name, amp in zip(spectrum.TWOTONE_FILES, (0.02, 0.01)):
        t, e, y = cubic_run(amp, a, c)
        write_wrdata(tmp_path / name, {"time": t, "v(e)": e, "v(p2)": y})
    res = run_cli("iip3", env_dir=tmp_path)
    assert res.returncode == 0, res.stderr
    fig = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert set(fig) == {"iip3_dbm", "im3_lo_dbc", "im3_hi_dbc", "im3_slope", "fund_slope",
                        "pin_dbm", "gain_1g6_db"}
    assert float(fig["iip3_dbm"]) == pytest.approx(cubic_expected(0.02, a, c), abs=1e-3)


def test_cli_iip3_lb_reads_the_low_band_tones(tmp_path):
    # the low band's tones (0.6, 0.65 GHz): its IM3 at 0.55 and 0.7 GHz; the main band's command
    # on the same files finds no tones at 1.6 and 1.8 GHz and fails
    a, c = 4.0, -168.65
    f1, f2 = spectrum.TWOTONE_LB_F1, spectrum.TWOTONE_LB_F2
    for name, amp in zip(spectrum.TWOTONE_FILES, (0.02, 0.01)):
        t, e, y = cubic_run(amp, a, c, f1=f1, f2=f2)
        write_wrdata(tmp_path / name, {"time": t, "v(e)": e, "v(p2)": y})
    res = run_cli("iip3_lb", str(tmp_path))
    assert res.returncode == 0, res.stderr
    fig = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert set(fig) == {"iip3_dbm", "im3_lo_dbc", "im3_hi_dbc", "im3_slope", "fund_slope",
                        "pin_dbm", "gain_0g6_db"}
    assert float(fig["iip3_dbm"]) == pytest.approx(cubic_expected(0.02, a, c), abs=1e-3)
    assert run_cli("iip3", str(tmp_path)).returncode != 0


# ---- the band switch ----

def switch_folder(tmp_path, band, gains_db, emf_amp=0.632e-3):
    """The band switch bench's three files: the selected band's tone at its input EMF and an
    output at gains_db (5, 10 and 30 us after the edge); the other input's EMF zero."""
    (tmp_path / "band.txt").write_text(f"{band}\n")
    f, emf_name = spectrum.SWITCH_TONES[band]
    for k, g in gains_db.items():
        t = grid(*spectrum.SWITCH_WINDOWS[k])
        e = emf_amp * np.sin(TWO_PI * f * t)
        v = 10 ** (g / 20) * emf_amp / 2 * np.sin(TWO_PI * f * t + 0.7)
        zero = np.zeros_like(t)
        cols = {"time": t, "v(e1)": zero, "v(e3)": zero, "v(p2)": v}
        cols[emf_name] = e
        write_wrdata(tmp_path / spectrum.SWITCH_FILES[k], cols)


@pytest.mark.parametrize("band", [0, 1])
@pytest.mark.parametrize("gains", [{5: 15.0, 10: 16.25, 30: 16.35}, {5: 17.1, 10: 16.37, 30: 16.35}])
def test_switch_error_either_band_either_side(tmp_path, band, gains):
    switch_folder(tmp_path, band, gains)
    fig = dict(spectrum.cmd_switch(str(tmp_path)))
    assert fig["switch_err_db"] == pytest.approx(abs(gains[10] - gains[30]), abs=1e-6)
    assert fig["switch_err_5us_db"] == pytest.approx(abs(gains[5] - gains[30]), abs=1e-6)
    assert fig["gain_settled_db"] == pytest.approx(gains[30], abs=1e-6)


def test_switch_wrong_band_tone_fails(tmp_path):
    # files of a band-1 run read as band 0: no 1.6 GHz tone at rfin
    switch_folder(tmp_path, 1, {5: 20.0, 10: 21.0, 30: 21.0})
    (tmp_path / "band.txt").write_text("0\n")
    with pytest.raises(MeasureError):
        spectrum.cmd_switch(str(tmp_path))


@pytest.mark.parametrize("missing", ["band.txt", "switch_10us.txt", "switch_30us.txt"])
def test_switch_missing_file_fails(tmp_path, missing):
    switch_folder(tmp_path, 0, {5: 15.0, 10: 16.3, 30: 16.35})
    (tmp_path / missing).unlink()
    res = run_cli("switch", str(tmp_path))
    assert res.returncode != 0 and res.stdout == ""


def test_cli_ring_from_folder(tmp_path):
    t, v = kick_data(2e-9)
    write_wrdata(tmp_path / spectrum.KICK_FILE, {"time": t, "v(p2)": v})
    res = run_cli("ring", str(tmp_path))
    assert res.returncode == 0, res.stderr
    fig = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert float(fig["ring_db"]) == pytest.approx(-60.8, abs=0.01)


@pytest.mark.parametrize("case", ["spectrum_garbled.txt", "spectrum_nan.txt",
                                  "spectrum_short_row.txt", "spectrum_no_header.txt",
                                  "spectrum_time_back.txt", None])
@pytest.mark.parametrize("command,name", [("iip3", spectrum.TWOTONE_FILES[0]),
                                          ("gain", spectrum.GAIN_FILE),
                                          ("ring", spectrum.KICK_FILE)])
def test_cli_bad_input_fails_without_figures(case, command, name, tmp_path):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / name)
    res = run_cli(command, str(tmp_path))
    assert res.returncode != 0
    assert res.stdout == ""
    assert res.stderr.strip()


def test_read_wrdata_messages():
    with pytest.raises(MeasureError, match="not a number"):
        spectrum.read_wrdata(CASES / "spectrum_garbled.txt")
    with pytest.raises(MeasureError, match="non-finite"):
        spectrum.read_wrdata(CASES / "spectrum_nan.txt")
    with pytest.raises(MeasureError, match="fields"):
        spectrum.read_wrdata(CASES / "spectrum_short_row.txt")
    with pytest.raises(MeasureError, match="header"):
        spectrum.read_wrdata(CASES / "spectrum_no_header.txt")
    with pytest.raises(MeasureError, match="rise"):
        spectrum.read_wrdata(CASES / "spectrum_time_back.txt")
    with pytest.raises(MeasureError, match="no such file"):
        spectrum.read_wrdata(CASES / "spectrum_absent.txt")


def test_cli_missing_column_fails(tmp_path):
    t, v = kick_data(2e-9)
    write_wrdata(tmp_path / spectrum.KICK_FILE, {"time": t, "v(p1)": v})
    res = run_cli("ring", str(tmp_path))
    assert res.returncode != 0 and res.stdout == "" and "v(p2)" in res.stderr


def test_cli_failed_slope_prints_nothing(tmp_path):
    # Second run at the same IM3 as the first: slope 0.
    for name, amp in zip(spectrum.TWOTONE_FILES, (0.02, 0.01)):
        t, e, _ = cubic_run(amp, 4.0, 0.0)
        y = 4 * e / 2 + 1e-5 * (np.cos(TWO_PI * FLO * t) + np.cos(TWO_PI * FHI * t))
        write_wrdata(tmp_path / name, {"time": t, "v(e)": e, "v(p2)": y})
    res = run_cli("iip3", str(tmp_path))
    assert res.returncode != 0 and res.stdout == "" and "slope" in res.stderr


def test_cli_without_folder_fails():
    res = run_cli("gain")
    assert res.returncode != 0 and res.stdout == "" and "SIGNOFF_DIR" in res.stderr
    res = run_cli("noise", "/tmp")
    assert res.returncode != 0 and res.stdout == ""


# ---- end to end: ngspice, a memoryless cubic ----

def test_ngspice_cubic_iip3_closed_form(tmp_path):
    assert NGSPICE, "ngspice is not on PATH"
    shutil.copy(CASES / "spectrum_cubic.sp", tmp_path)
    sim = subprocess.run([NGSPICE, "-b", "spectrum_cubic.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=120)
    assert sim.returncode == 0, sim.stdout + sim.stderr
    assert "error" not in (sim.stdout + sim.stderr).lower()
    res = run_cli("iip3", str(tmp_path))
    assert res.returncode == 0, res.stderr
    fig = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert float(fig["iip3_dbm"]) == pytest.approx(ip3_dbm_closed_form(4.0, -168.65), abs=0.5)
    assert float(fig["iip3_dbm"]) == pytest.approx(cubic_expected(0.02, 4.0, -168.65), abs=0.02)
    assert float(fig["im3_slope"]) == pytest.approx(3, abs=0.05)
    assert float(fig["pin_dbm"]) == pytest.approx(-30, abs=0.01)
