"""SSB noise-figure estimate from the held-state .noise runs and the transient gain.

An estimate: ngspice has no periodic noise analysis, so the quad is held in each switched state.
F_SSB = 2 + S_c / (G^2 * 4 k T0 * 100 ohm), with S_c the output noise density of ifp - ifn averaged
over 1 to 15 MHz and over both states, and G the conversion gain from the source EMF.
"""

import math
import os
import sys

import numpy as np

from meas.tone import MeasurementError, read_columns, tone_amplitude

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 100.0
BAND = (1e6, 15e6)
IF_HZ = 10e6
WINDOW = (200e-9, 300e-9)


def band_average(frequency, density, low=BAND[0], high=BAND[1]):
    """Mean of a power spectral density over a band, by the trapezoid rule in linear frequency."""
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the spectrum {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("a noise density is negative or not a number")
    keep = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f = frequency[keep]
    return float(np.trapezoid(density[keep], f) / (f[-1] - f[0]))


def nf_ssb_db(output_density, gain):
    """SSB noise-figure estimate in dB from the mean output density (V^2/Hz) and the EMF gain."""
    if gain <= 0:
        raise MeasurementError("no conversion gain: the noise figure is undefined")
    source = 4.0 * BOLTZMANN * T0 * SOURCE_OHM
    return 10.0 * math.log10(2.0 + output_density / (gain * gain * source))


def read_spectrum(path):
    record = read_columns(path, ["onoise"])
    return record["time"], record["onoise"] ** 2


def measure(folder):
    record = read_columns(os.path.join(folder, "noise_tran.txt"), ["ifd", "emf"])
    start, stop = WINDOW
    gain = tone_amplitude(record["time"], record["ifd"], IF_HZ, start, stop) / tone_amplitude(
        record["time"], record["emf"], 2.45e9, start, stop)
    densities = []
    for state in ("a", "b"):
        frequency, density = read_spectrum(os.path.join(folder, f"noise_{state}.txt"))
        densities.append(band_average(frequency, density))
    mean_density = sum(densities) / len(densities)
    return {
        "nf_ssb_db": nf_ssb_db(mean_density, gain),
        "gain_emf_db": 20.0 * math.log10(gain),
        "noise_nv": math.sqrt(mean_density) * 1e9,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("noise figure: an estimate from .noise with the quad held in each state")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
