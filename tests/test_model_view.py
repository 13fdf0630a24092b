"""Tests of model/view.py: a view written from a small run folder (the test's fitted-model card,
the real top rewritten by bench.py, ideal passives) runs in ngspice with its osdi, and gives the
S21 of the same pieces included side by side as model/model.sp includes them; bad folders fail."""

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
    run = tmp_path / "run"
    run.mkdir()
    (run / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.8\n")
    (run / "params.inc").write_text(fit.model_card("amp", model_params()))
    shutil.copy(CASES / "model_view_passives.spice", run / "passives.spice")
    bench.top_model(str(run / "top_model.sp"))
    return run


def ngspice(folder, deck):
    assert shutil.which("ngspice") and shutil.which("openvaf"), "ngspice and openvaf needed"
    res = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                         timeout=120, check=False)
    log = res.stdout + res.stderr
    assert res.returncode == 0 and "error" not in log.lower(), log
    return {ln.split("=")[0].strip(): float(ln.split("=")[1]) for ln in log.splitlines()
            if ln.startswith(("s21_", "p2_"))}


def test_view_runs_and_is_the_model(tmp_path):
    run = run_folder(tmp_path)
    out = tmp_path / "view"
    assert view.main(["deck", str(run), "tt", "abc1234", str(out)]) == 0
    text = (out / "blolad_model_tt.sp").read_text()
    assert ".subckt blolad_model_tt rfin rfout vdd vss vssin" in text
    assert "commit abc1234" in text and "pre_osdi blolad.osdi" in text
    res = subprocess.run(["openvaf", str(ROOT / "model" / "blolad.va"), "-o",
                          str(out / "blolad.osdi")], capture_output=True, text=True, check=False)
    assert res.returncode == 0, res.stdout + res.stderr
    shutil.copy(CASES / "model_view.sp", out / "model_view.sp")
    fig = ngspice(out, "model_view.sp")
    assert 0 < fig["p2_max"] < 10
    # the same pieces, included side by side as the bench's model.sp does
    side = (CASES / "model_view.sp").read_text().replace(
        ".include blolad_model_tt.sp",
        ".include passives.spice\n.include top_model.sp\n.include params.inc").replace(
        "Xm p1 p2 vdd 0 0 blolad_model_tt", "Xm p1 p2 iref vdd 0 0 blolad")
    for name in ("passives.spice", "top_model.sp", "params.inc"):
        shutil.copy(run / name, out / name)
    (out / "side.sp").write_text(side)
    assert ngspice(out, "side.sp")["s21_view_db"] == pytest.approx(fig["s21_view_db"], abs=1e-6)


def test_view_of_an_incomplete_run_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "params.inc").unlink()
    assert view.main(["deck", str(run), "tt", "abc1234", str(tmp_path / "view")]) == 1
    assert not (tmp_path / "view" / "blolad_model_tt.sp").exists()


def test_corners_of_the_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)                 # signoff's paths are from the project's root
    names = view.corners(str(ROOT / "signoff" / "blolad.toml"))
    assert names[0] == "tt" and "ss_hot_rlow_chigh" in names and len(names) == len(set(names))
