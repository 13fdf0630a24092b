"""Tests of tools/datasheet.py: a known table, a missing run or figure and a nan fail."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

COLUMNS = [("S21 1.6 GHz (dB)", "sparams", "s21_1g6_db"), ("p (mW)", "power", "p_mw")]


def write_run(root, bench, corner, name, text):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_known_table_reads_post_and_run_logs(tmp_path):
    for corner, s21, p in (("tt", "17.97", "2.08733e+01"), ("ss_hot", "14.92", "2.0e+01")):
        write_run(tmp_path, "sparams", corner, "post.log", f"s21_min_db = 11.6\ns21_1g6_db = {s21}\n")
        write_run(tmp_path, "power", corner, "run.log",
                  f"iavg                =  -1.159629e-02 from=  1.4e-05 to=  1.5e-05\np_mw                =  {p}\n")
    lines = datasheet.table(str(tmp_path), ["tt", "ss_hot"], COLUMNS).splitlines()
    assert lines[0] == "| corner | S21 1.6 GHz (dB) | p (mW) |"
    assert lines[2] == "| tt | 17.97 | 20.87 |"
    assert lines[3] == "| ss_hot | 14.92 | 20 |"


@pytest.mark.parametrize("power_text", [None, "p_w = 0.02\n", "p_mw = nan\n", "p_mw is 20\n"])
def test_missing_or_unreadable_figure_fails(tmp_path, power_text):
    write_run(tmp_path, "sparams", "tt", "post.log", "s21_1g6_db = 17.97\n")
    if power_text is not None:
        write_run(tmp_path, "power", "tt", "run.log", power_text)
    with pytest.raises(datasheet.SheetError):
        datasheet.table(str(tmp_path), ["tt"], COLUMNS)


def test_command_line_fails_on_a_missing_folder(tmp_path):
    assert datasheet.main(["datasheet.py", "sparams", str(tmp_path), "tt"]) == 1
    assert datasheet.main(["datasheet.py", "nokind", str(tmp_path), "tt"]) == 2


def test_splice_replaces_between_the_marks_only():
    text = "a\n<!-- generated: bias -->\nold\n<!-- end of bias -->\nb\n"
    assert datasheet.splice(text, "bias", "| new |\n") == "a\n<!-- generated: bias -->\n| new |\n<!-- end of bias -->\nb\n"


@pytest.mark.parametrize("text", ["a\n", "<!-- end of bias -->\n<!-- generated: bias -->\n",
                                  "<!-- generated: bias -->\n<!-- end of bias -->\n<!-- end of bias -->\n"])
def test_splice_without_one_pair_of_marks_fails(text):
    with pytest.raises(datasheet.SheetError):
        datasheet.splice(text, "bias", "x")


def test_scaled_column(tmp_path):
    write_run(tmp_path, "model", "tt", "command.log", "Doing analysis at TEMP = 27.0\ngm1 = 0.0672\ncbc = 3.26e-13\n")
    columns = [("gm1 (mS)", "model", "gm1", 1e3), ("CBC (fF)", "model", "cbc", 1e15)]
    assert datasheet.table(str(tmp_path), ["tt"], columns).splitlines()[2] == "| tt | 67.2 | 326 |"


def test_band_points_known_and_missing(tmp_path):
    for corner, text in (("tt", "s21_0g8_db = 21.54\n  s21_1g6_db = 17.97\n  s21_2g5_db = 14.51\n"),
                         ("ss_hot", "s21_0g8_db = 19.8\n")):
        write_run(tmp_path, "sparams", corner, "post.log", "Circuit: blolad\n" + text)
    columns = datasheet.TABLES["s21points"]
    lines = datasheet.table(str(tmp_path), ["tt"], columns).splitlines()
    assert lines[2] == "| tt | 21.54 | 17.97 | 14.51 |"
    with pytest.raises(datasheet.SheetError):
        datasheet.table(str(tmp_path), ["tt", "ss_hot"], columns)
    assert datasheet.main(["datasheet.py", "s21points", str(tmp_path / "none"), "tt"]) == 1


def test_stage1_and_nfbound_tables_hold_the_miller_and_bound_figures():
    """The stage-1 table carries gd, RL1 || ro1, 1 + A, eq. 1's error and eq. 9 in place; the NF
    table the lower bound beside the eq. 10 estimate; all from the bench nfbound."""
    stage1 = {c[2] for c in datasheet.TABLES["stage1"]}
    assert {"gd_ms", "rd1_ohm", "one_plus_a", "eq1_err_0g1_pct", "fl_eq12_ghz"} <= stage1
    assert {f"{q}_{tag}" for q in ("r_eq9", "c2_eq9") for tag in ("0g8", "1g6", "2g5")} <= {
        name.rsplit("_", 1)[0] for name in stage1}
    nf = {c[2] for c in datasheet.TABLES["nfbound"]}
    assert {"nf_lower_0g8_db", "nf_lower_1g6_db", "nf_lower_2g5_db", "nf_lower_minus_noise_db",
            "nf_bound_0g8_db", "nf_bound_2g5_db"} <= nf
    assert {c[1] for c in datasheet.TABLES["stage1"] + datasheet.TABLES["nfbound"]} == {"nfbound"}


def test_at_column_reads_its_own_run(tmp_path):
    # sparams:band_1 reads the corner's band-1 folder, not the default run beside it
    write_run(tmp_path, "sparams", "tt", "post.log", "s21_lb_0g6_db = 1.0\n")
    write_run(tmp_path, "sparams", "tt_band_1", "post.log", "s21_lb_0g6_db = 21.5\n")
    lines = datasheet.table(str(tmp_path), ["tt"], [("S21", "sparams:band_1", "s21_lb_0g6_db")])
    assert lines.splitlines()[2] == "| tt | 21.5 |"
    with pytest.raises(datasheet.SheetError):
        datasheet.table(str(tmp_path), ["tt"], [("S21", "sparams:band_2", "s21_lb_0g6_db")])
