"""Tests of model/view.py: a view written from a small run folder (the test's fitted-model card,
the real top rewritten by bench.py for each band, ideal passives) runs in ngspice with its osdi,
and each band's subcircuit gives the S21 of that band's pieces included side by side as the
bench's model decks include them (a swapped band would drive a shunted gate); bad folders fail."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import bench  # noqa: E402
import fit  # noqa: E402
import view  # noqa: E402
from test_model_fit import model_params  # noqa: E402

CASES = ROOT / "tests" / "cases"


def run_folder(tmp_path):
    """A run folder as the bench leaves it: the main band in it, the low band in lb/ (the same
    test card in both; the tops differ)."""
    run = tmp_path / "run"
    (run / "lb").mkdir(parents=True)
    (run / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    for band, folder in ((0, run), (1, run / "lb")):
        (folder / "params.inc").write_text(fit.model_card("amp", model_params()))
        shutil.copy(CASES / "model_view_passives.spice", folder / "passives.spice")
        bench.top_model(str(folder / "top_model.sp"), band)
    return run


def ngspice(folder, deck):
    assert shutil.which("ngspice") and shutil.which("openvaf"), "ngspice and openvaf needed"
    res = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                         timeout=120, check=False)
    log = res.stdout + res.stderr
    assert res.returncode == 0 and "error" not in log.lower(), log
    return {ln.split("=")[0].strip(): float(ln.split("=")[1]) for ln in log.splitlines()
            if ln.startswith(("s21_", "p2_"))}


def side_deck(band):
    """tests/cases/model_view.sp with one band's subcircuit replaced by the run's pieces,
    included side by side as the bench's model decks include them."""
    deck = (CASES / "model_view.sp").read_text().replace(
        ".include blolad_model_tt.sp",
        ".include passives.spice\n.include top_model.sp\n.include params.inc")
    # the other band's instance gives way to a resistor, so that its S21 stays finite
    if band == 0:
        return deck.replace("Xm p1 p3 p2 vdd 0 0 0 blolad_model_tt",
                            "Xm p1 p3 p2 iref band vdd 0 0 0 blolad").replace(
            "Xl p5 p4 p6 vdd 0 0 0 blolad_model_lb_tt", "Rl p4 p6 1k")
    return deck.replace("Xl p5 p4 p6 vdd 0 0 0 blolad_model_lb_tt",
                        "Xl p5 p4 p6 iref band vdd 0 0 0 blolad").replace(
        "Xm p1 p3 p2 vdd 0 0 0 blolad_model_tt", "Rm p1 p2 1k")


def test_view_runs_and_is_the_model(tmp_path):
    run = run_folder(tmp_path)
    out = tmp_path / "view"
    assert view.main(["deck", str(run), "tt", "abc1234", str(out)]) == 0
    text = (out / "blolad_model_tt.sp").read_text()
    assert ".subckt blolad_model_tt rfin rfin_lb rfout vdd vss vssin vssin_lb" in text
    assert ".subckt blolad_model_lb_tt rfin rfin_lb rfout vdd vss vssin vssin_lb" in text
    assert "commit abc1234" in text and "pre_osdi blolad.osdi" in text
    res = subprocess.run(["openvaf", str(ROOT / "model" / "blolad.va"), "-o",
                          str(out / "blolad.osdi")], capture_output=True, text=True, check=False)
    assert res.returncode == 0, res.stdout + res.stderr
    shutil.copy(CASES / "model_view.sp", out / "model_view.sp")
    fig = ngspice(out, "model_view.sp")
    assert 0 < fig["p2_max"] < 10
    # the same pieces, included side by side as the bench's model decks do, band by band
    for band, folder, name in ((0, run, "s21_view_db"), (1, run / "lb", "s21_view_lb_db")):
        side = tmp_path / f"side{band}"
        side.mkdir()
        for piece in ("passives.spice", "top_model.sp", "params.inc"):
            shutil.copy(folder / piece, side / piece)
        shutil.copy(out / "blolad.osdi", side / "blolad.osdi")
        (side / "side.sp").write_text(side_deck(band))
        assert ngspice(side, "side.sp")[name] == pytest.approx(fig[name], abs=1e-6)


@pytest.mark.parametrize("missing", ["params.inc", "lb/params.inc", "lb/top_model.sp"])
def test_view_of_an_incomplete_run_fails(tmp_path, missing):
    run = run_folder(tmp_path)
    (run / missing).unlink()
    assert view.main(["deck", str(run), "tt", "abc1234", str(tmp_path / "view")]) == 1
    assert not (tmp_path / "view" / "blolad_model_tt.sp").exists()


def test_view_of_an_old_top_fails(tmp_path):
    """A top without the low band's ports is not this view's."""
    run = run_folder(tmp_path)
    top = run / "lb" / "top_model.sp"
    top.write_text(top.read_text().replace(" rfin_lb", "", 1))
    assert view.main(["deck", str(run), "tt", "abc1234", str(tmp_path / "view")]) == 1


def test_corners_of_the_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)                 # signoff's paths are from the project's root
    names = view.corners(str(ROOT / "signoff" / "blolad.toml"))
    assert names[0] == "tt" and "ss_hot_rlow_chigh" in names and len(names) == len(set(names))
