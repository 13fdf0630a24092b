"""Tests of tools/compress.py: a known compressive amplifier, levels in either order, bad runs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import compress  # noqa: E402
import spectrum  # noqa: E402

AMPS = [5.63e-3, 7.96e-3, 11.25e-3, 15.89e-3, 22.44e-3, 31.7e-3, 44.77e-3, 63.25e-3, 89.34e-3, 126.2e-3, 200e-3]
GAIN = 8.0                      # |V2| / (|E| / 2) = 8: 18.06 dB
K3 = 4.0                        # v2 = GAIN/2 (e - K3 e^3)


def known_p1db_dbm():
    # A cubic loses 1 dB where 3/4 K3 A^2 = 1 - 10^(-1/20), A the EMF amplitude.
    amp = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * K3))
    return 10 * math.log10(amp ** 2 / 400 / 1e-3)


def write_runs(folder, amps=AMPS):
    t = np.arange(0, 10e-9 + 1e-15, 2.5e-12)
    for k, amp in enumerate(amps):
        e = amp * np.sin(2 * np.pi * 1.6e9 * t)
        v2 = GAIN / 2 * (e - K3 * e ** 3)
        rows = "".join(f" {a:.15e} {b:.15e} {c:.15e}\n" for a, b, c in zip(t, e, v2))
        (folder / f"compress_{k}.txt").write_text(" time v(e) v(p2)\n" + rows)


def test_known_cubic(tmp_path):
    write_runs(tmp_path)
    small, point = compress.p1db(compress.gains(str(tmp_path)))
    assert small == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    # Linear interpolation between 3 dB steps of a cubic: within 0.3 dB of the exact point.
    assert point == pytest.approx(known_p1db_dbm(), abs=0.3)


def test_interpolation_and_order():
    points = [(-35.0, 18.0), (-32.0, 17.99), (-29.0, 17.5), (-26.0, 16.5), (-23.0, 15.0)]
    assert compress.p1db(points) == (18.0, pytest.approx(-27.5))
    with pytest.raises(spectrum.MeasureError):
        compress.p1db(points[::-1])


@pytest.mark.parametrize("points", [
    [(-35.0, 18.0), (-32.0, 17.9), (-29.0, 16.0)],          # first level not small-signal
    [(-35.0, 18.0), (-32.0, 18.0), (-29.0, 17.9)],          # never compresses 1 dB
    [(-35.0, 18.0), (-32.0, 18.0)],                         # too few levels
])
def test_bad_sweeps_fail(points):
    with pytest.raises(spectrum.MeasureError):
        compress.p1db(points)


def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, AMPS[:5])
    assert compress.main(["compress.py", str(tmp_path)]) == 1
