#!/usr/bin/env python3
"""Input 1 dB compression point from the runs of benches/compress.sp."""

import os
import sys

import spectrum
import wrdata

FREQ = 1.6e9
WINDOW = (5e-9, 10e-9)          # 8 periods of 1.6 GHz
LEVELS = 11                     # compress_0.txt ... compress_10.txt, rising
SMALL_STEP_DB = 0.05            # the two smallest levels agree within this: the first is small


def gains(folder, levels=LEVELS):
    """[(available input dBm, transducer gain dB)] of each run, in the order written."""
    points = []
    for k in range(levels):
        path = os.path.join(folder, f"compress_{k}.txt")
        data = spectrum.read_wrdata(path)
        t = spectrum.column(data, "time", path)
        emf = abs(spectrum.tone(t, spectrum.column(data, "v(e)", path), FREQ, *WINDOW))
        out = abs(spectrum.tone(t, spectrum.column(data, "v(p2)", path), FREQ, *WINDOW))
        points.append((spectrum.available_dbm(emf), spectrum.transducer_gain_db(out, emf)))
    return points


def p1db(points):
    """Input power where the gain has fallen 1 dB below that of the smallest level.

    Levels must rise; the first two must agree within SMALL_STEP_DB; the crossing is interpolated
    linearly between the two levels around it. No crossing in the sweep is an error."""
    pins = [p for p, _ in points]
    if len(points) < 3 or any(b <= a for a, b in zip(pins, pins[1:])):
        raise spectrum.MeasureError(f"input levels must rise over at least three runs: {pins}")
    small = points[0][1]
    if abs(points[1][1] - small) > SMALL_STEP_DB:
        raise spectrum.MeasureError(f"the two smallest levels differ by {points[1][1] - small:.3f} dB: "
                                    "the first is not small-signal")
    target = small - 1.0
    for (p0, g0), (p1, g1) in zip(points, points[1:]):
        if g1 <= target < g0:
            return small, p0 + (target - g0) * (p1 - p0) / (g1 - g0)
    raise spectrum.MeasureError(f"the gain never falls 1 dB below {small:.2f} dB up to {pins[-1]:.1f} dBm")


def main(argv):
    def measure(folder):
        small, point = p1db(gains(folder))
        return [("gain_small_db", small), ("p1db_dbm", point)]
    return wrdata.run_post("compress", measure, argv, fmt=".4f")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
