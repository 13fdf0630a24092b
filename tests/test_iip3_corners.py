"""Tests of model/iip3_corners.py, the table of doc/iip3_corners.md: figures from both benches,
the transistors' figure taken from the model bench where no twotone ran, and failures written
into the table rather than left out."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import iip3_corners  # noqa: E402

LAST = "Not a sign-off. Schematic of ladder; runs in build/signoff/blolad.sim.model/spec"


def record(folder, corner, bench, rc, log, figures=None):
    (folder / f"{corner}.{bench}.log").write_text(log + "\n" + LAST + "\n")
    (folder / f"{corner}.{bench}.rc").write_text(f"{rc}\n")
    if figures is not None:
        sub = folder / f"{corner}.{bench}"
        sub.mkdir()
        name = "post.log" if bench == "twotone" else "command.log"
        (sub / name).write_text("".join(f"{k} = {v}\n" for k, v in figures.items()))


def test_table_holds_figures_and_failures(tmp_path):
    record(tmp_path, "tt", "model", 0, "model tt: ...",
           {"iip3_dbm": -11.22, "iip3_twotone_dbm": -11.08, "iip3_im3_slope": 3.009,
            "s21_transistor_db": 17.97, "s21_model_db": 18.01})
    record(tmp_path, "ff_cold", "twotone", 0, "twotone ff_cold: ...",
           {"iip3_dbm": -12.11, "im3_slope": 2.991})
    record(tmp_path, "ff_cold", "model", 0, "model ff_cold: ...",
           {"iip3_dbm": -12.28, "iip3_im3_slope": 3.018, "s21_transistor_db": 20.38,
            "s21_model_db": 20.42})
    record(tmp_path, "ss_hot_rlow", "twotone", 1, "twotone ss_hot_rlow: the post exited with 1")
    (tmp_path / "ss_hot_rlow.twotone").mkdir()
    (tmp_path / "ss_hot_rlow.twotone" / "post.log").write_text(
        "spectrum.py iip3: IM3 (lo) slope 2.310 dB/dB is not 3 +- 0.5\n")
    record(tmp_path, "ss_hot_rlow", "model", 1, "model ss_hot_rlow: the command of bench model "
           "exited with 1: model bench: ngspice model.sp failed (exit 1); see ...")
    doc = iip3_corners.document(str(tmp_path), "abc1234", ["tt", "ff_cold", "ss_hot_rlow"])
    rows = {ln.split("|")[1].strip(): ln for ln in doc.splitlines() if ln.startswith("| ")}
    assert "commit abc1234" in doc and "Schematic of ladder" in doc
    assert "| -11.08 | model (its two-tone) |" in rows["tt"] and "| -11.22 |" in rows["tt"]
    assert "| -12.11 | twotone | 2.991 | -12.28 | 3.018 | -0.17 | 20.38 / 20.42 | both ran |" \
        in rows["ff_cold"]
    assert "two-tone failed: spectrum.py iip3: IM3 (lo) slope" in rows["ss_hot_rlow"]
    assert "model failed: model ss_hot_rlow: the command of bench model exited with 1: model " \
        "bench: ngspice model.sp failed" in rows["ss_hot_rlow"]


def test_corner_without_records_fails(tmp_path):
    res = subprocess.run([sys.executable, str(ROOT / "model" / "iip3_corners.py"), str(tmp_path),
                          "abc", "tt"], capture_output=True, text=True, check=False)
    assert res.returncode == 1 and "no record of corner tt" in res.stderr


def test_model_figure_below_row_is_noted(tmp_path):
    record(tmp_path, "ff_cold", "model", 1, "row iip3, missed",
           {"iip3_dbm": -16.1, "iip3_im3_slope": 3.0, "s21_transistor_db": 24.4,
            "s21_model_db": 24.5})
    doc = iip3_corners.document(str(tmp_path), "x", ["ff_cold"])
    assert "misses the -15 dBm row" in doc
    assert "| — | none run |" in doc
    assert "signoff sim model exit 1" in doc


@pytest.mark.parametrize("text", ["iip3_dbm = nan\n", "iip3_dbm = oops\n", ""])
def test_garbled_figure_is_a_failure(tmp_path, text):
    record(tmp_path, "tt", "model", 0, "model tt:", {})
    (tmp_path / "tt.model" / "command.log").write_text(text)
    doc = iip3_corners.document(str(tmp_path), "x", ["tt"])
    assert "model failed" in doc
