#!/usr/bin/env python3
"""Datasheet tables by corner from the run folders of one `signoff run`."""

import math
import os
import sys

import wrdata

# (heading, bench, figure): each figure a "name = number" line of the bench's post.log or run.log.
# A bench written BENCH:AT reads the run at CORNER_AT (a row's at-values, as signoff names its
# folder: band 1 is band_1).
LB = "band_1"
LB_BONDS = "band_1_lgnd_0.1n_rgnd_0.05"
TABLES = {
    "s21points": [
        ("S21 0.8 GHz (dB)", "sparams", "s21_0g8_db"),
        ("S21 1.6 GHz (dB)", "sparams", "s21_1g6_db"),
        ("S21 2.5 GHz (dB)", "sparams", "s21_2g5_db"),
    ],
    "sparams": [
        ("S21 0.8 GHz (dB)", "sparams", "s21_0g8_db"),
        ("S21 1.6 GHz (dB)", "sparams", "s21_1g6_db"),
        ("S21 2.5 GHz (dB)", "sparams", "s21_2g5_db"),
        ("S11 most (dB)", "sparams", "s11_max_db"),
        ("S22 most (dB)", "sparams", "s22_max_db"),
        ("NF most (dB)", "noise", "nf_max_db"),
        ("mu least", "sparams", "mu_min"),
        ("ringing (dB)", "kick", "ring_db"),
    ],
    "compress": [
        ("S21 1.6 GHz, small signal (dB)", "compress", "gain_small_db"),
        ("input P1dB 1.6 GHz (dBm)", "compress", "p1db_dbm"),
    ],
    "nfbound": [
        ("NF 0.8 GHz (dB)", "nfbound", "nf_noise_0g8_db"),
        ("linear model", "nfbound", "nf_linear_0g8_db"),
        ("estimate, eq. 10", "nfbound", "nf_bound_0g8_db"),
        ("lower bound", "nfbound", "nf_lower_0g8_db"),
        ("NF 1.6 GHz (dB)", "nfbound", "nf_noise_1g6_db"),
        ("lower bound", "nfbound", "nf_lower_1g6_db"),
        ("NF 2.5 GHz (dB)", "nfbound", "nf_noise_2g5_db"),
        ("linear model", "nfbound", "nf_linear_2g5_db"),
        ("estimate, eq. 10", "nfbound", "nf_bound_2g5_db"),
        ("lower bound", "nfbound", "nf_lower_2g5_db"),
        ("lower bound − NF, most (dB)", "nfbound", "nf_lower_minus_noise_db"),
        ("least fl, eq. 13 (GHz)", "nfbound", "fl_min_eq13_ghz"),
        ("gamma 0.8 GHz", "nfbound", "gamma_0g8"),
        ("gamma 2.5 GHz", "nfbound", "gamma_2g5"),
    ],
    "stage1": [
        ("gm1 (mS)", "nfbound", "gm1_ms"),
        ("Cpi1 (fF)", "nfbound", "cpi1_ff"),
        ("Cgd1 (fF)", "nfbound", "cgd1_ff"),
        ("CF (fF)", "nfbound", "cf_ff"),
        ("CBC (fF)", "nfbound", "cbc_ff"),
        ("CL1 (fF)", "nfbound", "cd_ff"),
        ("RL1 (ohm)", "nfbound", "rl1_ohm"),
        ("gd (mS)", "nfbound", "gd_ms"),
        ("RL1 ∥ ro1 (ohm)", "nfbound", "rd1_ohm"),
        ("1 + A", "nfbound", "one_plus_a"),
        ("eq. 1 R high, 0.1 GHz (%)", "nfbound", "eq1_err_0g1_pct"),
        ("R 0.8 GHz (ohm)", "nfbound", "r_eq9_0g8_ohm"),
        ("C2 0.8 GHz (pF)", "nfbound", "c2_eq9_0g8_pf"),
        ("R 1.6 GHz (ohm)", "nfbound", "r_eq9_1g6_ohm"),
        ("C2 1.6 GHz (pF)", "nfbound", "c2_eq9_1g6_pf"),
        ("R 2.5 GHz (ohm)", "nfbound", "r_eq9_2g5_ohm"),
        ("C2 2.5 GHz (pF)", "nfbound", "c2_eq9_2g5_pf"),
        ("fl, eq. 12 (GHz)", "nfbound", "fl_eq12_ghz"),
        ("shunt at lad (fF)", "nfbound", "shunt_lad_ff"),
        ("shunt at g1 (fF)", "nfbound", "shunt_g1_ff"),
    ],
    "model": [
        ("IIP3, model (dBm)", "model", "iip3_dbm"),
        ("S21 1.6 GHz, model (dB)", "model", "s21_model_db"),
        ("S21 1.6 GHz, transistors (dB)", "model", "s21_transistor_db"),
        ("difference (dB)", "model", "s21_err_db"),
        ("S21 difference, most of 0.8, 1.6, 2.5 GHz (dB)", "model", "s21_band_err_db"),
        ("P1dB 1.6 GHz, model (dBm)", "model", "p1db_model_dbm"),
        ("P1dB 1.6 GHz, transistors (dBm)", "model", "p1db_transistor_dbm"),
        ("gain, model − transistors, most up to P1dB + 5 dB (dB)", "model", "gain_err_db"),
        ("same at −10 dBm (dB)", "model", "gain_err_top_db"),
        ("NF, model − .noise, most 0.8–2.5 GHz (dB)", "model", "nf_err_db"),
    ],
    "modelparams": [
        ("gm1 (mS)", "model", "gm1", 1e3),
        ("go1 (mS)", "model", "go1", 1e3),
        ("a20_1 (mA/V²)", "model", "a20_1", 1e3),
        ("a30_1 (mA/V³)", "model", "a30_1", 1e3),
        ("Cpi1 (fF)", "model", "cgs1", 1e15),
        ("CBC (fF)", "model", "cbc", 1e15),
        ("CL1 (fF)", "model", "cl1", 1e15),
        ("gamma1", "model", "gamma1"),
        ("gamma2", "model", "gamma2"),
        ("gm2 (mS)", "model", "gm2", 1e3),
        ("go2 (mS)", "model", "go2", 1e3),
        ("a20_2 (mA/V²)", "model", "a20_2", 1e3),
        ("a30_2 (mA/V³)", "model", "a30_2", 1e3),
        ("Cpi2 (fF)", "model", "cgs2", 1e15),
        ("Cmu2 (fF)", "model", "cgd2", 1e15),
        ("RL2 (ohm)", "model", "rl2"),
        ("Rd (ohm)", "model", "rd"),
    ],
    "lowband": [
        ("S21 0.4 GHz (dB)", f"sparams:{LB}", "s21_lb_0g4_db"),
        ("S21 0.6 GHz (dB)", f"sparams:{LB}", "s21_lb_0g6_db"),
        ("S21 0.8 GHz (dB)", f"sparams:{LB}", "s21_lb_0g8_db"),
        ("S11 most (dB)", f"sparams:{LB}", "s11_lb_max_db"),
        ("NF most (dB)", f"noise:{LB}", "nf_lb_max_db"),
        ("NF 0.4 GHz (dB)", f"noise:{LB}", "nf_lb_0g4_db"),
        ("isolation, low band (dB)", f"sparams:{LB}", "isolation_lb_db"),
        ("isolation, main band (dB)", "sparams", "isolation_db"),
        ("mu least, bonds", f"sparams:{LB_BONDS}", "mu_lb_min"),
        ("ringing, bonds (dB)", f"kick:{LB_BONDS}", "ring_db"),
        ("S11 most, rfin open or shorted (dB)", f"sparams:{LB}", "s11_lb_max_os_db"),
    ],
    "branch_lb": [
        ("Re Zin at g1b, 0.6 GHz (ohm)", "branch_lb_zin", "zin_re_ohm"),
        ("Im Zin at g1b, 0.6 GHz (ohm)", "branch_lb_zin", "zin_im_ohm"),
    ],
    "switch": [
        ("to band 0: S21 1.6 GHz, settled (dB)", f"band_switch:band_0", "gain_settled_db"),
        ("off at 5 µs (dB)", f"band_switch:band_0", "switch_err_5us_db"),
        ("off at 10 µs (dB)", f"band_switch:band_0", "switch_err_db"),
        ("to band 1: S21 0.6 GHz, settled (dB)", f"band_switch:{LB}", "gain_settled_db"),
        ("off at 5 µs (dB)", f"band_switch:{LB}", "switch_err_5us_db"),
        ("off at 10 µs (dB)", f"band_switch:{LB}", "switch_err_db"),
    ],
    "lowtt": [
        ("IIP3, 0.6 and 0.65 GHz (dBm)", "twotone_lb", "iip3_dbm"),
        ("S21 0.6 GHz, two-tone (dB)", "twotone_lb", "gain_0g6_db"),
        ("power, band 1 (mW)", f"power:{LB}", "p_mw"),
        ("I1, M1b (mA)", f"power:{LB}", "i1_ma"),
        ("power, band 0 (mW)", "power", "p_mw"),
    ],
    "bias": [
        ("power (mW)", "power", "p_mw"),
        ("I1 (mA)", "power", "i1_ma"),
        ("I2 (mA)", "power", "i2_ma"),
        ("vb1 (V)", "power", "vb_v"),
        ("gm1 (mS)", "power", "gm1_ms"),
        ("gm1/I1 (1/V)", "power", "gm_id1"),
        ("VDS1 − VDsat1 (V)", "power", "headroom1_v"),
        ("gm2 (mS)", "power", "gm2_ms"),
        ("gm2/I2 (1/V)", "power", "gm_id2"),
        ("VDS2 − VDsat2 (V)", "power", "headroom2_v"),
    ],
}


class SheetError(Exception):
    """A figure the table needs is missing or unreadable."""


def run_figures(folder):
    """name -> value from a run folder's run.log, post.log and command.log (later files win)."""
    found = {}
    for name in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            try:
                found.update(wrdata.printed_figures(path))
            except wrdata.MeasureError as error:
                raise SheetError(str(error)) from None
    if not found:
        raise SheetError(f"{folder}: no figures (no run.log, post.log or command.log with 'name = number')")
    return found


def table(spec_dir, corners, columns):
    """Markdown: a line per corner, a column per (heading, bench, figure[, scale])."""
    lines = ["| corner | " + " | ".join(c[0] for c in columns) + " |", "|" + "---|" * (len(columns) + 1)]
    cache = {}
    for corner in corners:
        cells = []
        for column in columns:
            _, bench, name = column[:3]
            scale = column[3] if len(column) > 3 else 1.0
            bench, _, at = bench.partition(":")
            folder = os.path.join(spec_dir, bench, f"{corner}_{at}" if at else corner)
            if folder not in cache:
                if not os.path.isdir(folder):
                    raise SheetError(f"{folder}: no run of {bench} at {corner}")
                cache[folder] = run_figures(folder)
            if name not in cache[folder]:
                raise SheetError(f"{folder}: no figure {name}")
            value = cache[folder][name]
            if not math.isfinite(value):
                raise SheetError(f"{folder}: {name} = {value}")
            cells.append(f"{value * scale:.4g}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def splice(text, name, content):
    """Replace what stands between '<!-- generated: NAME -->' and '<!-- end of NAME -->'."""
    start, end = f"<!-- generated: {name} -->", f"<!-- end of {name} -->"
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise SheetError(f"the marks of {name} are not there once each, in order")
    head, rest = text.split(start)
    _, tail = rest.split(end)
    return f"{head}{start}\n{content.strip()}\n{end}{tail}"


def main(argv):
    """datasheet.py TABLE SPEC_DIR CORNER[,CORNER...]   (TABLE: one of TABLES)
    datasheet.py --splice DOC NAME FILE                 (FILE's text between NAME's marks in DOC)"""
    try:
        if len(argv) == 5 and argv[1] == "--splice":
            with open(argv[2]) as handle:
                text = handle.read()
            with open(argv[4]) as handle:
                text = splice(text, argv[3], handle.read())
            with open(argv[2], "w") as handle:
                handle.write(text)
            return 0
        if len(argv) != 4 or argv[1] not in TABLES:
            print(main.__doc__, file=sys.stderr)
            return 2
        print(table(argv[2], argv[3].split(","), TABLES[argv[1]]))
    except (SheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
