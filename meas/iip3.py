"""Two-tone IIP3 from the iip3 bench's records at two input levels."""

import math
import os
import sys

import numpy as np

from meas.tone import MeasurementError, check_coherent, read_columns, window

SOURCE_OHM = 100.0              # differential
RF_HZ = (2.450e9, 2.451e9)
FUNDAMENTAL_HZ = (10e6, 11e6)
IM3_HZ = (9e6, 12e6)            # 2 f1 - f2 and 2 f2 - f1 after the LO
WINDOW = (100e-9, 1100e-9)
SLOPE_RANGE = (2.5, 3.5)        # IM3 dB per input dB that still counts as the cubic term
LEVELS = ("low", "high")


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of one tone by a coherent DFT, with the window's ends interpolated.

    IM3 lies some 60 dB under the fundamentals. A window cut at the nearest samples misses part
    of a step at each end, and the fundamentals' leakage would then reach the IM3 bins.
    """
    check_coherent(frequency, start, stop)
    window(time, start, stop)
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    x = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    integral = np.trapezoid(x * np.exp(-2j * math.pi * frequency * t), t)
    return float(2.0 * abs(integral) / (stop - start))


def dbm_of_emf(amplitude):
    """Available power in dBm of a peak differential EMF behind the source resistance."""
    if amplitude <= 0:
        raise MeasurementError("an RF tone is absent from the source record")
    return 10.0 * math.log10(amplitude * amplitude / (8.0 * SOURCE_OHM) / 1e-3)


def level_figures(time, intermediate, emf, start=WINDOW[0], stop=WINDOW[1]):
    """Input power a tone, the IF tones in dBV and the IIP3 of each IM3 side at one level."""
    source = [tone_amplitude(time, emf, frequency, start, stop) for frequency in RF_HZ]
    fundamental = [tone_amplitude(time, intermediate, frequency, start, stop) for frequency in FUNDAMENTAL_HZ]
    im3 = [tone_amplitude(time, intermediate, frequency, start, stop) for frequency in IM3_HZ]
    if min(fundamental) <= 0 or min(im3) <= 0:
        raise MeasurementError("a fundamental or IM3 tone is zero: no intercept can be taken")
    tone_dbm = dbm_of_emf(math.sqrt((source[0] ** 2 + source[1] ** 2) / 2.0))
    fundamental_db = 10.0 * math.log10((fundamental[0] ** 2 + fundamental[1] ** 2) / 2.0)
    im3_db = [20.0 * math.log10(amplitude) for amplitude in im3]
    # lower IM3 (9 MHz) beside the lower fundamental, upper (12 MHz) beside the upper
    sides = [tone_dbm + (20.0 * math.log10(fundamental[index]) - im3_db[index]) / 2.0 for index in range(2)]
    return {
        "tone_dbm": tone_dbm,
        "fundamental_db": fundamental_db,
        "im3_db": 10.0 * math.log10((im3[0] ** 2 + im3[1] ** 2) / 2.0),
        "iip3_sides": sides,
        "gain_emf_db": fundamental_db - 20.0 * math.log10(math.sqrt((source[0] ** 2 + source[1] ** 2) / 2.0)),
    }


def intercept(low, high):
    """IIP3 at the lower level (worst side) with the slopes between the two levels."""
    step = high["tone_dbm"] - low["tone_dbm"]
    if step < 3.0:
        raise MeasurementError(f"the levels lie {step:.2f} dB apart: too close for a slope")
    im3_slope = (high["im3_db"] - low["im3_db"]) / step
    fundamental_slope = (high["fundamental_db"] - low["fundamental_db"]) / step
    if not SLOPE_RANGE[0] <= im3_slope <= SLOPE_RANGE[1]:
        raise MeasurementError(f"IM3 rises {im3_slope:.2f} dB per dB: not on the 3:1 slope")
    return {
        "iip3_dbm": min(low["iip3_sides"]),
        "iip3_high_dbm": min(high["iip3_sides"]),
        "im3_slope": im3_slope,
        "fundamental_slope": fundamental_slope,
        "tone_low_dbm": low["tone_dbm"],
        "tone_high_dbm": high["tone_dbm"],
        "gain_emf_db": low["gain_emf_db"],
    }


def measure(folder):
    figures = {}
    for level in LEVELS:
        record = read_columns(os.path.join(folder, f"iip3_{level}.txt"), ["ifd", "emf"])
        figures[level] = level_figures(record["time"], record["ifd"], record["emf"])
    return intercept(figures["low"], figures["high"])


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
