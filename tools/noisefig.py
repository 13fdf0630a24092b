#!/usr/bin/env python3
"""Noise figure of benches/noise.sp (50-ohm source at 290 K), as "name = number" lines."""

import os
import sys

import numpy as np

from sparams import BANDS, check_covers, read_band, span_mask, value_at
from wrdata import MeasureError, read_vectors, run_post

BOLTZMANN = 1.380649e-23  # J/K, exact in SI
T0 = 290.0                # K, the noise figure's reference temperature
RS = 50.0                 # ohm, the source resistance
NOISE_FILE = "noise.txt"
NOISE_COLUMNS = ("inoise_spectrum", "onoise_spectrum")


def source_noise_density(t0=T0, rs=RS):
    """Open-circuit noise voltage density squared of the source resistor, 4*k*T0*Rs (V^2/Hz)."""
    return 4.0 * BOLTZMANN * t0 * rs


def noise_factor(inoise):
    """F = inoise^2 / (4*k*T0*Rs): inoise in V/sqrt(Hz) at the source EMF, Rs's noise included."""
    return inoise ** 2 / source_noise_density()


def noise_figure_db(inoise):
    """NF = 10*log10(F), in dB."""
    return 10.0 * np.log10(noise_factor(inoise))


def read_noise(directory):
    """(freq, inoise) from the bench's noise file."""
    path = os.path.join(directory, NOISE_FILE)
    freq, values = read_vectors(path, "frequency", NOISE_COLUMNS)
    inoise = values["inoise_spectrum"]
    if np.any(inoise <= 0) or np.any(values["onoise_spectrum"] <= 0):
        raise MeasureError(f"{path}: a noise density is not positive")
    return freq, inoise


def figures(freq, inoise, band=0):
    """The bench's figures for the band its run selected, in print order, as (name, value)
    pairs; the low band's names carry _lb."""
    b = BANDS[band]
    x = b["suffix"]
    check_covers(freq, *b["hz"], "band")
    inband = span_mask(freq, *b["hz"])
    nf = noise_figure_db(inoise)
    i_max = np.flatnonzero(inband)[np.argmax(nf[inband])]
    out = [(f"nf{x}_max_db", float(nf[i_max]))]         # band edges included
    out += [(f"nf{x}_{tag}_db", float(value_at(freq, nf, f0))) for tag, f0 in b["spots"].items()]
    out += [(f"nf{x}_max_ghz", float(freq[i_max] / 1e9))]
    for name, value in out:
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return out


def bench_figures(directory):
    """The figures of one run of the noise bench, for the band that its deck selected."""
    return figures(*read_noise(directory), read_band(directory))


def main(argv):
    return run_post("noisefig", bench_figures, argv)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
