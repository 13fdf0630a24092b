"""Tests of tools/touchstone.py: a known two-port written and read back, hand-written files in each
format, garbled files, the command line on a bench folder, and a file from the bench against the
one ngspice's own .sp analysis and wrs2p write for the same non-reciprocal two-port."""

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sparams  # noqa: E402
import touchstone  # noqa: E402
from wrdata import MeasureError  # noqa: E402
from test_sparams import bench_deck_with, polar, run_ngspice, write_bench  # noqa: E402

CASES = ROOT / "tests" / "cases"
NGSPICE = shutil.which("ngspice")

# The resistive T section of test_sparams: S11 = 0.25, S22 = 0, S21 = S12 = 0.5.
T_SECTION = """! a resistive T section
# GHz S MA R 50
1.0 0.25 0 0.5 0 0.5 0 0 0   ! trailing comment
2.0 0.25 0 0.5 0 0.5 0 0 0
"""


def unequal(f):
    """A two-port whose four parameters differ and move with frequency."""
    x = f / 1e9
    return (polar(0.3, -40 * x), polar(0.02, 10 * x), polar(5 / (1 + x), 120 - 30 * x),
            polar(0.5, 30 * x))


def test_known_two_port_reads_back(tmp_path):
    f = np.array([1e7, 8e8, 1.6e9, 2.5e9, 2e10])
    s11, s12, s21, s22 = unequal(f)
    path = tmp_path / "k.s2p"
    touchstone.write_s2p(path, f, s11, s12, s21, s22, ["a known two-port", "second line"])
    text = path.read_text().splitlines()
    assert text[:3] == ["! a known two-port", "! second line", "# Hz S RI R 50"]
    # Touchstone's column order is S11 S21 S12 S22
    first = [float(x) for x in text[3].split()]
    assert first[3] + 1j * first[4] == pytest.approx(s21[0], rel=1e-8)
    g = touchstone.read_s2p(path)
    assert np.allclose(g[0], f, rtol=1e-12)
    for got, want in zip(g[1:5], (s11, s12, s21, s22)):
        assert np.allclose(got, want, rtol=1e-8, atol=0)
    assert g[5] == 50


@pytest.mark.parametrize("option,pairs", [
    ("# GHz S MA R 50", "0.25 0 0.5 0 0.5 0 0 0"),
    ("# mhz s ri r 50", "0.25 0 0.5 0 0.5 0 0 0"),
    ("# GHz S DB R 50", "-12.0411998 0 -6.0205999 0 -6.0205999 0 -400 90"),
    ("# GHz S MA R 50", "0.25 360 0.5 -360 0.5 0 0 0"),
])
def test_formats_and_units(tmp_path, option, pairs):
    unit = 1e6 if "mhz" in option else 1e9
    path = tmp_path / "t.s2p"
    path.write_text(f"! T section\n{option}\n1.0 {pairs}\n2.0 {pairs}\n")
    f, s11, s12, s21, s22, z0 = touchstone.read_s2p(path)
    assert np.allclose(f, [unit, 2 * unit])
    assert np.allclose(s11, 0.25, atol=1e-9) and np.allclose(s22, 0, atol=1e-9)
    assert np.allclose(s21, 0.5, atol=1e-9) and np.allclose(s12, 0.5, atol=1e-9)


@pytest.mark.parametrize("garble,words", [
    (lambda t: t.replace("0.5 0 0.5", "0.5 0 O.5", 1), "not a number"),
    (lambda t: t.replace(" 0 0   !", " 0   !"), "9"),
    (lambda t: t.replace("2.0 0.25 0 0.5", "2.0 0.25 0 0.5 0.1"), "9"),
    (lambda t: t.replace("0.25 0 0.5 0 0.5", "nan 0 0.5 0 0.5", 1), "non-finite"),
    (lambda t: t.replace("# GHz S MA R 50\n", ""), "before the option"),
    (lambda t: t + "# GHz S MA R 50\n", "option line"),
    (lambda t: t.replace("# GHz S MA R 50", "# GHz Y MA R 50"), "option line"),
    (lambda t: t.replace("# GHz S MA R 50", "# GHz S MA R -50"), "reference"),
    (lambda t: t.replace("2.0 0.25", "0.5 0.25"), "rising"),
    (lambda t: t[:-4], "newline"),
    (lambda t: "! nothing\n# GHz S MA R 50\n", "no data"),
])
def test_garbled_files_fail(tmp_path, garble, words):
    path = tmp_path / "g.s2p"
    path.write_text(garble(T_SECTION))
    with pytest.raises(MeasureError, match=words):
        touchstone.read_s2p(path)


def test_good_t_section_reads(tmp_path):
    path = tmp_path / "g.s2p"
    path.write_text(T_SECTION)
    assert np.allclose(touchstone.read_s2p(path)[3], 0.5)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        touchstone.read_s2p(tmp_path / "absent.s2p")


def bench_folder(directory):
    """A synthetic sparams run folder with the post.log that tools/sparams.py prints for it."""
    write_bench(directory, unequal)
    figs = sparams.figures(*sparams.s_parameters(directory))
    (directory / "post.log").write_text("".join(f"{n} = {v:.9g}\n" for n, v in figs))
    return dict(figs)


def test_cli_writes_the_merged_grid(tmp_path, capsys):
    figs = bench_folder(tmp_path)
    out = tmp_path / "v.s2p"
    assert touchstone.main(["touchstone.py", str(tmp_path), str(out), "corner tt", "a note"]) == 0
    printed = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert float(printed["s21_1g6_db"]) == pytest.approx(figs["s21_1g6_db"], abs=1e-4)
    f, s11, s12, s21, s22, _ = touchstone.read_s2p(out)
    want = sparams.s_parameters(tmp_path)
    assert len(f) == len(want[0]) == 332 + 81 + 171 - 2   # 1 and 0.8 GHz on two grids, once
    for got, w in zip((f, s11, s12, s21, s22), want):
        assert np.allclose(got, w, rtol=1e-8, atol=0)
    assert out.read_text().startswith("! corner tt\n! a note\n# Hz S RI R 50\n")


def test_cli_low_band_writes_rfin_lb(tmp_path, capsys):
    # band 1: port 1 of the file is rfin_lb; the post.log's low-band S21 at 0.4, 0.6, 0.8 GHz
    def s3(f):
        s = np.full(f.shape + (3, 3), 0.1 + 0.05j)
        s[:, 1, 2] = 4 * f / 0.6e9
        s[:, 1, 0] = 0.01
        return s
    write_bench(tmp_path, s3=s3, band=1)
    f, s = sparams.s_matrix(tmp_path)
    figs = sparams.band_figures(f, s, 1)
    (tmp_path / "post.log").write_text("".join(f"{n} = {v:.9g}\n" for n, v in figs))
    out = tmp_path / "lb.s2p"
    assert touchstone.main(["touchstone.py", str(tmp_path), str(out)]) == 0
    printed = dict(ln.split(" = ") for ln in capsys.readouterr().out.splitlines())
    assert set(printed) == {"s21_lb_0g4_db", "s21_lb_0g6_db", "s21_lb_0g8_db"}
    got = touchstone.read_s2p(out)
    assert np.allclose(got[3], s[:, 1, 2], rtol=1e-8)


def test_cli_refuses_a_post_log_of_another_run(tmp_path, capsys):
    figs = bench_folder(tmp_path)
    log = tmp_path / "post.log"
    log.write_text(log.read_text().replace(f"s21_2g5_db = {figs['s21_2g5_db']:.9g}",
                                           f"s21_2g5_db = {figs['s21_2g5_db'] + 0.01:.9g}"))
    assert touchstone.main(["touchstone.py", str(tmp_path), str(tmp_path / "v.s2p")]) == 1
    assert "s21_2g5_db" in capsys.readouterr().err


def test_cli_bad_run_fails(tmp_path, capsys):
    bench_folder(tmp_path)
    (tmp_path / "port2_wide.txt").unlink()
    assert touchstone.main(["touchstone.py", str(tmp_path), str(tmp_path / "v.s2p")]) == 1
    assert "error" in capsys.readouterr().err
    assert touchstone.main(["touchstone.py", str(tmp_path)]) == 2


def test_against_ngspice_wrs2p(tmp_path, capsys):
    """The bench and this writer against ngspice's own .sp and wrs2p, read by read_s2p."""
    case = CASES / "sp_twoports.sp"
    bench, ref = tmp_path / "bench", tmp_path / "ref"
    bench.mkdir()
    ref.mkdir()
    run_ngspice(bench, bench_deck_with("feedback_gm", case), "")
    figs = sparams.figures(*sparams.s_parameters(bench))
    (bench / "post.log").write_text("".join(f"{n} = {v:.9g}\n" for n, v in figs))
    assert touchstone.main(["touchstone.py", str(bench), str(tmp_path / "ours.s2p")]) == 0
    deck = "\n".join([
        "* reference: ngspice .sp and wrs2p",
        f".include {case}",
        "V1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "V2 p2 0 dc 0 ac 0 portnum 2 z0 50",
        "R3 p3 0 50",
        "Xd p1 p3 p2 0 0 0 0 0 0 feedback_gm",
        ".control",
        "set num_threads=1",
        "sp lin 18 0.8g 2.5g",
        "let S11 = s_1_1", "let S21 = s_2_1", "let S12 = s_1_2", "let S22 = s_2_2",
        "let Rbase = 50",
        "wrs2p ng.s2p",
        ".endc", ".end"]) + "\n"
    run_ngspice(ref, deck, "")
    ng = touchstone.read_s2p(ref / "ng.s2p")
    ours = touchstone.read_s2p(tmp_path / "ours.s2p")
    assert len(ng[0]) == 18
    pick = [int(np.argmin(np.abs(ours[0] - f))) for f in ng[0]]
    assert np.allclose(ours[0][pick], ng[0], rtol=1e-9)
    for k in range(1, 5):
        # ngspice prints 7 digits
        assert np.max(np.abs(ours[k][pick] - ng[k])) < 2e-6
    assert np.max(np.abs(ng[2] - ng[3])) > 0.1        # S12 and S21 told apart
