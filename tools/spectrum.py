#!/usr/bin/env python3
"""Tone gain, IIP3 and ringing of the transient benches, as "name = number" lines."""

import math
import os
import sys

import numpy as np

from sparams import read_band
from wrdata import MeasureError, read_columns

R0 = 50.0  # port impedance, ohm

# ---- what the decks write (keep in step with benches/*.sp) ----
# twotone.sp: two runs, tones at F1 and F2 of equal available power, the second 6 dB lower.
TWOTONE_FILES = ("twotone_1.txt", "twotone_2.txt")
TWOTONE_F1, TWOTONE_F2 = 1.6e9, 1.8e9
TWOTONE_LB_F1, TWOTONE_LB_F2 = 0.6e9, 0.65e9   # twotone_lb.sp: IM3 at 0.55/0.7 GHz, bins 11/14
TWOTONE_WINDOW = (10e-9, 30e-9)        # 20 ns: 50 MHz bins; 1.4/1.6/1.8/2.0 GHz are bins 28/32/36/40
IM3_SLOPE_TOL = 0.5                    # IM3 must grow 3 +- 0.5 dB per dB of input
FUND_SLOPE_TOL = 0.2                   # the fundamentals 1 +- 0.2 dB per dB
MIN_BACKOFF_DB = 15.0                  # tones at least this far below the IIP3 they give
EQUAL_TONES_DB = 0.1                   # the two tones' available powers agree within this
# function.sp: supply ramp, tones from TONES_ON; windows A (early) and B (late) after it.
GAIN_FILE = "function.txt"
GAIN_FREQS = (0.8e9, 1.6e9, 2.5e9)
TONES_ON = 20e-6
GAIN_WINDOWS = ((TONES_ON + 20e-9, TONES_ON + 40e-9), (TONES_ON + 180e-9, TONES_ON + 200e-9))
SETTLE_TOL_DB = 0.005                  # the gains of windows A and B agree within this
# band_switch.sp: bursts 5, 10 and 30 us after the band edge, each read over its last 20 ns; the
# selected band's tone, EMF and input; the 30 us window is the settled value.
SWITCH_FILES = {5: "switch_5us.txt", 10: "switch_10us.txt", 30: "switch_30us.txt"}
SWITCH_WINDOWS = {5: (17.01e-6, 17.03e-6), 10: (22.01e-6, 22.03e-6), 30: (42.01e-6, 42.03e-6)}
SWITCH_TONES = {0: (1.6e9, "v(e1)"), 1: (0.6e9, "v(e3)")}
SWITCH_SETTLED = 30
# kick.sp: kicks from KICK_FIRST on; ringing read over RING_WINDOW against the first peak.
KICK_FILE = "kick.txt"
KICK_FIRST = 1e-9
RING_WINDOW = (15e-9, 20e-9)

GRID_TOL = 0.01      # a sample may sit this fraction of a step off the uniform grid
CYCLES_TOL = 1e-6    # a tone is coherent when f*(t1 - t0) is this close to an integer
TIME_EPS = 1e-9      # times this close (relative) to a window edge count as on it


# ---------------------------------------------------------------- input
def read_wrdata(path):
    """{name: array} of a wrdata file of real vectors (tools/wrdata.py), the scale (time) first;
    at least two rows."""
    return read_columns(path, min_rows=2)


def column(data, name, path="data"):
    if name not in data:
        raise MeasureError(f"{path}: no vector {name} (has {', '.join(data)})")
    return data[name]


# ---------------------------------------------------------------- tones
def uniform_window(t, x, t0, t1):
    """Samples of x on a uniform grid over [t0, t1): returns (x_window, h).

    The grid must start on t0, hold a whole number N of steps in t1 - t0, and every sample must
    sit within GRID_TOL of a step of t0 + n*h; the data must cover the window.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if not (t1 > t0):
        raise MeasureError(f"window [{t0:g}, {t1:g}) is empty")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    n0 = int(np.argmin(np.abs(t - t0)))
    if n0 + 1 >= t.size:
        raise MeasureError(f"no data after the window start {t0:g} s")
    h_est = t[n0 + 1] - t[n0]
    if abs(t[n0] - t0) > GRID_TOL * h_est:
        raise MeasureError(f"no sample at the window start {t0:g} s (data over "
                           f"[{t[0]:g}, {t[-1]:g}] s, nearest {t[n0]:g} s)")
    n_steps = int(round((t1 - t0) / h_est))
    if n_steps < 2:
        raise MeasureError(f"window [{t0:g}, {t1:g}) holds fewer than two samples")
    h = (t1 - t0) / n_steps
    if n0 + n_steps > t.size:
        raise MeasureError(f"data end at {t[-1]:g} s, before the window end {t1:g} s")
    tw = t[n0:n0 + n_steps]
    off = np.abs(tw - (t0 + h * np.arange(n_steps)))
    if np.max(off) > GRID_TOL * h:
        worst = int(np.argmax(off))
        raise MeasureError(
            f"samples are not uniform over [{t0:g}, {t1:g}): t = {tw[worst]:.6g} s lies "
            f"{off[worst] / h:.3g} steps off the grid of {h:.4g} s")
    return x[n0:n0 + n_steps], h


def tone(t, x, f, t0, t1):
    """Complex amplitude (peak) of the tone at f in x over [t0, t1), by a coherent DFT with a
    rectangular window: X = (2/N) sum x_n exp(-j 2 pi f (t_n - t0))."""
    cycles = f * (t1 - t0)
    if f <= 0 or abs(cycles - round(cycles)) > CYCLES_TOL:
        raise MeasureError(f"{f:g} Hz is not coherent with the window {t1 - t0:g} s "
                           f"({cycles:.6g} periods)")
    xw, h = uniform_window(t, x, t0, t1)
    if f * h >= 0.5:
        raise MeasureError(f"{f:g} Hz is above the Nyquist frequency of {0.5 / h:g} Hz")
    n = np.arange(xw.size)
    return 2.0 / xw.size * np.sum(xw * np.exp(-2j * np.pi * f * h * n))


def available_dbm(emf_amp, r0=R0):
    """Available power, dBm, of a tone of EMF amplitude emf_amp behind r0."""
    if not emf_amp > 0:
        raise MeasureError("a source tone of zero amplitude")
    return 10.0 * math.log10(emf_amp ** 2 / (8.0 * r0) / 1e-3)


def load_dbm(v_amp, r0=R0):
    """Power, dBm, that a tone of amplitude v_amp delivers to r0."""
    if not v_amp > 0:
        raise MeasureError("an output tone of zero amplitude")
    return 10.0 * math.log10(v_amp ** 2 / (2.0 * r0) / 1e-3)


def transducer_gain_db(v_amp, emf_amp):
    """20 log10(|V_out| / (|E| / 2)): S21 in dB for matched 50-ohm ports."""
    if not (v_amp > 0 and emf_amp > 0):
        raise MeasureError("a tone of zero amplitude")
    return 20.0 * math.log10(v_amp / (emf_amp / 2.0))


# ---------------------------------------------------------------- IIP3
def twotone_level(t, emf, vout, f1, f2, t0, t1):
    """One two-tone run: input and output tone powers (dBm)."""
    lo, hi = 2 * f1 - f2, 2 * f2 - f1
    p1 = available_dbm(abs(tone(t, emf, f1, t0, t1)))
    p2 = available_dbm(abs(tone(t, emf, f2, t0, t1)))
    if abs(p1 - p2) > EQUAL_TONES_DB:
        raise MeasureError(f"tones of unequal available power: {p1:.3f} and {p2:.3f} dBm")
    return {
        "pin": 0.5 * (p1 + p2),  # geometric mean of the two tones: exact for a cubic
        "fund_lo": load_dbm(abs(tone(t, vout, f1, t0, t1))),   # f1 matches 2f1 - f2
        "fund_hi": load_dbm(abs(tone(t, vout, f2, t0, t1))),   # f2 matches 2f2 - f1
        "im3_lo": load_dbm(abs(tone(t, vout, lo, t0, t1))),
        "im3_hi": load_dbm(abs(tone(t, vout, hi, t0, t1))),
        "gain_f1": transducer_gain_db(abs(tone(t, vout, f1, t0, t1)),
                                      abs(tone(t, emf, f1, t0, t1))),
    }


def iip3(levels):
    """IIP3 from two two-tone levels (dicts from twotone_level), with the slope checks.

    The stronger level gives the figure, IIP3 = P_in + (P_fund - P_IM3) / 2, on the side whose
    IM3 is higher against its matching fundamental (the lower IIP3). Both IM3 tones must grow
    3 +- IM3_SLOPE_TOL dB per dB of input between the levels and both fundamentals 1 +-
    FUND_SLOPE_TOL, and the stronger level must sit MIN_BACKOFF_DB below the IIP3.
    """
    if len(levels) != 2:
        raise MeasureError("IIP3 needs exactly two input levels")
    main, low = sorted(levels, key=lambda lv: lv["pin"], reverse=True)
    step = main["pin"] - low["pin"]
    if step < 1.0:
        raise MeasureError(f"the two levels are {step:.3f} dB apart: too close for a slope")
    slopes = {}
    for side in ("lo", "hi"):
        s_im3 = (main["im3_" + side] - low["im3_" + side]) / step
        s_fund = (main["fund_" + side] - low["fund_" + side]) / step
        if abs(s_im3 - 3.0) > IM3_SLOPE_TOL:
            raise MeasureError(f"IM3 ({side}) slope {s_im3:.3f} dB/dB is not 3 +- {IM3_SLOPE_TOL}")
        if abs(s_fund - 1.0) > FUND_SLOPE_TOL:
            raise MeasureError(f"fundamental ({side}) slope {s_fund:.3f} dB/dB is not "
                               f"1 +- {FUND_SLOPE_TOL}")
        slopes[side] = (s_im3, s_fund)
    dbc = {side: main["im3_" + side] - main["fund_" + side] for side in ("lo", "hi")}
    side = "lo" if dbc["lo"] >= dbc["hi"] else "hi"
    value = main["pin"] - dbc[side] / 2.0
    if value - main["pin"] < MIN_BACKOFF_DB:
        raise MeasureError(f"tones at {main['pin']:.2f} dBm are only {value - main['pin']:.2f} dB "
                           f"below the IIP3 of {value:.2f} dBm (need {MIN_BACKOFF_DB:g} dB)")
    return {
        "iip3_dbm": value,
        "im3_lo_dbc": dbc["lo"],
        "im3_hi_dbc": dbc["hi"],
        "im3_slope": slopes[side][0],
        "fund_slope": slopes[side][1],
        "pin_dbm": main["pin"],
        "gain_1g6_db": main["gain_f1"],
    }


# ---------------------------------------------------------------- gain
def tone_gains(t, emf, vout, freqs, t0, t1):
    """Transducer gain (dB) at each frequency over [t0, t1), and the EMF amplitudes."""
    gains, emfs = [], []
    for f in freqs:
        e = abs(tone(t, emf, f, t0, t1))
        gains.append(transducer_gain_db(abs(tone(t, vout, f, t0, t1)), e))
        emfs.append(e)
    return gains, emfs


def settled_gain(t, emf, vout, freqs, windows, tol_db=SETTLE_TOL_DB):
    """Gains at freqs from the later of two windows, once they agree within tol_db.

    Returns (gains of the later window, largest change between the windows).
    """
    (ga, ea), (gb, eb) = (tone_gains(t, emf, vout, freqs, *w) for w in windows)
    for f, a, b in zip(freqs, ea, eb):
        if abs(20 * math.log10(b / a)) > 1e-3:
            raise MeasureError(f"the source tone at {f:g} Hz differs between the windows: "
                               f"it does not run through both")
    drift = max(abs(b - a) for a, b in zip(ga, gb))
    if drift > tol_db:
        raise MeasureError(f"not settled: the gains move by {drift:.4f} dB between windows "
                           f"(at most {tol_db:g} dB)")
    return gb, drift


# ---------------------------------------------------------------- ringing
def ring(t, v, t_kick, t0, t1):
    """Ringing left over [t0, t1] against the first peak, dB.

    The baseline is v before t_kick (the operating point); the first peak is max |v - base|
    from t_kick to t0, the ringing max |v - base| over [t0, t1]. Also returns the peak (V) and
    the level with a straight line fitted over the window removed (dB, informative).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (0 <= t_kick < t0 < t1):
        raise MeasureError(f"kick at {t_kick:g} s and window [{t0:g}, {t1:g}] s out of order")
    eps = TIME_EPS * t1      # a time printed as 15 ns may read a rounding off it
    if t[0] > eps or t[-1] < t1 - eps:
        raise MeasureError(f"data over [{t[0]:g}, {t[-1]:g}] s do not cover [0, {t1:g}] s")
    before = t < t_kick - eps
    if not np.any(before):
        raise MeasureError(f"no sample before the kick at {t_kick:g} s")
    base = np.mean(v[before])
    early = (t >= t_kick - eps) & (t < t0 - eps)
    late = (t >= t0 - eps) & (t <= t1 + eps)
    if np.count_nonzero(late) < 3:
        raise MeasureError(f"fewer than three samples in [{t0:g}, {t1:g}] s")
    peak = float(np.max(np.abs(v[early] - base)))
    if not peak > 0:
        raise MeasureError("the kick gives no response")
    tail = v[late] - base
    level = float(np.max(np.abs(tail)))
    if not level > 0:
        raise MeasureError("the response over the window is exactly zero: no data")
    fit = np.polyval(np.polyfit(t[late] - t0, tail, 1), t[late] - t0)
    resid = float(np.max(np.abs(tail - fit)))
    return (20 * math.log10(level / peak), peak,
            20 * math.log10(max(resid, 1e-300) / peak))


# ---------------------------------------------------------------- command line
def cmd_iip3(folder, f1=TWOTONE_F1, f2=TWOTONE_F2, gain_name="gain_1g6_db"):
    levels = []
    for name in TWOTONE_FILES:
        path = os.path.join(folder, name)
        d = read_wrdata(path)
        levels.append(twotone_level(column(d, "time", path), column(d, "v(e)", path),
                                    column(d, "v(p2)", path), f1, f2, *TWOTONE_WINDOW))
    r = iip3(levels)
    return [(k, r[k]) for k in ("iip3_dbm", "im3_lo_dbc", "im3_hi_dbc", "im3_slope",
                                "fund_slope", "pin_dbm")] + [(gain_name, r["gain_1g6_db"])]


def cmd_iip3_lb(folder):
    return cmd_iip3(folder, TWOTONE_LB_F1, TWOTONE_LB_F2, "gain_0g6_db")


def cmd_gain(folder):
    path = os.path.join(folder, GAIN_FILE)
    d = read_wrdata(path)
    gains, drift = settled_gain(column(d, "time", path), column(d, "v(e)", path),
                                column(d, "v(p2)", path), GAIN_FREQS, GAIN_WINDOWS)
    return [("gain_db", min(gains)), ("gain_0g8_db", gains[0]), ("gain_1g6_db", gains[1]),
            ("gain_2g5_db", gains[2]), ("gain_drift_db", drift)]


def cmd_ring(folder):
    path = os.path.join(folder, KICK_FILE)
    d = read_wrdata(path)
    level, peak, detrended = ring(column(d, "time", path), column(d, "v(p2)", path),
                                  KICK_FIRST, *RING_WINDOW)
    return [("ring_db", level), ("ring_peak_mv", peak * 1e3), ("ring_detrended_db", detrended)]


def switch_errors(gains, settled=SWITCH_SETTLED):
    """{delay: gain - settled gain} (dB) of the windows after the band edge."""
    if settled not in gains:
        raise MeasureError(f"no window {settled} us after the edge, the settled value")
    return {k: g - gains[settled] for k, g in gains.items() if k != settled}


def cmd_switch(folder):
    f, emf_name = SWITCH_TONES[read_band(folder)]
    gains = {}
    for k, name in SWITCH_FILES.items():
        path = os.path.join(folder, name)
        d = read_wrdata(path)
        (g,), _ = tone_gains(column(d, "time", path), column(d, emf_name, path),
                             column(d, "v(p2)", path), (f,), *SWITCH_WINDOWS[k])
        gains[k] = g
    err = switch_errors(gains)
    return [("switch_err_db", abs(err[10])), ("switch_err_5us_db", abs(err[5])),
            ("gain_settled_db", gains[SWITCH_SETTLED])]


COMMANDS = {"iip3": cmd_iip3, "iip3_lb": cmd_iip3_lb, "gain": cmd_gain, "ring": cmd_ring, "switch": cmd_switch}


def main(argv):
    prog = "spectrum.py"
    if len(argv) not in (1, 2) or argv[0] not in COMMANDS:
        sys.stderr.write(f"usage: {prog} {{{'|'.join(COMMANDS)}}} [FOLDER]  "
                         f"(FOLDER defaults to $SIGNOFF_DIR)\n")
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        sys.stderr.write(f"{prog} {argv[0]}: no folder given and SIGNOFF_DIR is not set\n")
        return 2
    try:
        figures = COMMANDS[argv[0]](folder)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as err:
        sys.stderr.write(f"{prog} {argv[0]}: {err}\n")
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
