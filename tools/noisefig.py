#!/usr/bin/env python3
"""Noise figure of a two-port from ngspice .noise with a 50-ohm source at 290 K (benches/noise.sp).

ngspice's inoise_spectrum is the output noise density divided by the gain from the input source
Vs to the output: the noise voltage density at the source EMF that would give the whole output
noise. It holds the noise of every noisy element, the source resistor Rs included. With Rs at
T0 = 290 K, Rs alone gives 4*k*T0*Rs there, so the noise factor and figure are

    F  = inoise^2 / (4*k*T0*Rs)
    NF = 10*log10(F)

(the bench's load is noiseless, so only the amplifier's and the source's noise reach the output).
The file is wrdata (wr_singlescale, wr_vecnames) of inoise_spectrum and onoise_spectrum.

Prints, as "name = number":
    nf_max_db    most NF in dB from 0.8 to 2.5 GHz, edges included
    nf_0g8_db, nf_1g6_db, nf_2g5_db   NF in dB at 0.8, 1.6 and 2.5 GHz
    nf_max_ghz   the frequency of that most NF, GHz

Usage: python3 tools/noisefig.py [DIR]   (DIR defaults to $SIGNOFF_DIR)
Any missing file, unparsed line, non-finite or non-positive value, missing point or short grid
is an error on stderr with a non-zero exit, and no figure is printed.
"""

import os
import sys

import numpy as np

from sparams import (BAND_HZ, SPOT_HZ, MeasurementError, check_covers, cli, read_wrdata, span_mask,
                     value_at)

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
    freq, values = read_wrdata(path, NOISE_COLUMNS, False)
    inoise = values["inoise_spectrum"]
    if np.any(inoise <= 0) or np.any(values["onoise_spectrum"] <= 0):
        raise MeasurementError(f"{path}: a noise density is not positive")
    return freq, inoise


def figures(freq, inoise):
    """The bench's figures, in print order, as (name, value) pairs."""
    check_covers(freq, *BAND_HZ, "band")
    band = span_mask(freq, *BAND_HZ)
    nf = noise_figure_db(inoise)
    i_max = np.flatnonzero(band)[np.argmax(nf[band])]
    out = [("nf_max_db", float(nf[i_max]))]
    out += [(f"nf_{tag}_db", float(value_at(freq, nf, f0))) for tag, f0 in SPOT_HZ.items()]
    out += [("nf_max_ghz", float(freq[i_max] / 1e9))]
    for name, value in out:
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return out


def main(argv):
    """CLI: print the figures of the run in DIR (default $SIGNOFF_DIR)."""
    return cli("noisefig", argv, lambda directory: figures(*read_noise(directory)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
