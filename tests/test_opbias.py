"""Tests of tools/opbias.py: summed fingers, a one-device stage, garbled and missing tables."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import opbias  # noqa: E402

TABLE = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xd.xs1.x0.msky13 m.xd.xs1.x1.msky13 m.xd.xbias.x1.msky1
      model xd.xs1.x0:nshort_ xd.xs1.x1:nshort_ xd.xbias.x1:nshort
         gm            0.001              0.002        1.0e-30
         id            1.0e-4            -1.0e-4       1.0e-31
        vds            0.84              -0.80         0.0
      vdsat            0.08               0.09         0.04

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xd.xs2.xm2.msky130_ m.xd.xbias.xmr.msky13
      model xd.xs2.xm2:nshort_mod xd.xbias.xmr:nshort_m
         gm            0.0727              0.00129
         id            0.0061              0.000101
        vds            1.445               0.786
      vdsat            0.086               0.086
"""


def write(tmp_path, text):
    (tmp_path / "opbias.txt").write_text(text)
    return str(tmp_path / "opbias.txt")


def test_fingers_are_summed_and_the_idle_dummy_left_out(tmp_path):
    figures = dict(opbias.stage_figures(opbias.read_show(write(tmp_path, TABLE))))
    assert figures["gm1_ms"] == pytest.approx(3.0)
    assert figures["id1_ma"] == pytest.approx(0.2)
    assert figures["gm_id1"] == pytest.approx(15.0)
    assert figures["headroom1_v"] == pytest.approx(0.71)     # the reversed finger: 0.80 - 0.09
    assert figures["gm2_ms"] == pytest.approx(72.7)
    assert figures["headroom2_v"] == pytest.approx(1.359)
    assert figures["idr_ma"] == pytest.approx(0.101)


@pytest.mark.parametrize("text", [
    TABLE.replace("0.002  ", "0.0x2  "),                      # garbled number
    TABLE.replace("         id            0.0061              0.000101\n", ""),   # a field missing
    TABLE.replace("0.0727              0.00129", "0.0727"),     # a short row
    TABLE.replace("m.xd.xs2.xm2", "m.xd.xs3.xm2"),             # no stage 2
    "",
])
def test_bad_tables_fail(tmp_path, text):
    with pytest.raises(opbias.OpError):
        opbias.stage_figures(opbias.read_show(write(tmp_path, text)))


def test_missing_file_fails(tmp_path):
    assert opbias.main(["opbias.py", str(tmp_path)]) == 1


def test_low_band_takes_m1b_and_leaves_out_the_off_m1(tmp_path):
    # band 1: M1b (branch_lb) conducts and M1 (stage1) is off; stage 1 is M1b alone
    text = TABLE.replace("m.xd.xs1.x1.msky13", "m.xd.xlb.x1.msky13")
    text = text.replace("         id            1.0e-4", "         id            1.0e-9")
    figures = dict(opbias.stage_figures(opbias.read_show(write(tmp_path, text))))
    assert figures["gm1_ms"] == pytest.approx(2.0)
    assert figures["id1_ma"] == pytest.approx(0.1)
    assert figures["headroom1_v"] == pytest.approx(0.71)
