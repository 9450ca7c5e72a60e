"""Offsets, cycles and spare codes from the trim bench's record."""

import math
import os
import sys

import numpy as np

from meas.tone import MeasurementError, mean_value, print_figures, read_columns

LO_HZ = 2.44e9
CLOCK_PERIOD = 50e-9
AVERAGE_PERIODS = 41            # 16.8 ns of LO: whole periods, so the ripple averages out
SETTLE_AFTER_DONE = 15e-9     # the mean IF moved by 2.4 uV at most from 10 to 40 ns after done
DECISIONS = 6


def crossings(time, signal, level, rising=True):
    """Times where the signal crosses the level in one direction, by linear interpolation."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def lo_window_before(stop):
    return stop - AVERAGE_PERIODS / LO_HZ, stop


def lo_window_after(start):
    return start, start + AVERAGE_PERIODS / LO_HZ


def read_code(record, at_time, vdd):
    code = 0
    for bit in range(6):
        level = float(np.interp(at_time, record["time"], record[f"d{bit}"]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise MeasurementError(f"d{bit} is at {level:.3f} V, neither 0 nor 1, at {at_time * 1e9:.1f} ns")
        code |= (level > vdd / 2) << bit
    return code


def release_and_done(record, vdd):
    time = record["time"]
    half = vdd / 2
    releases = crossings(time, record["rstn"], half, rising=True)
    if releases.size != 1:
        raise MeasurementError(f"expected one reset release, found {releases.size}")
    release = releases[0]
    finishes = crossings(time, record["done"], half, rising=True)
    finishes = finishes[finishes > release]
    if finishes.size == 0:
        raise MeasurementError("the search did not finish: done never rose after the release")
    return release, finishes[0]


def signed_offsets(record, vdd, settle=SETTLE_AFTER_DONE):
    """Mean IF difference before the release and after the search, in volts, with their signs."""
    time = record["time"]
    release, done = release_and_done(record, vdd)
    untrimmed = mean_value(time, record["ifd"], *lo_window_before(release))
    residual = mean_value(time, record["ifd"], *lo_window_after(done + settle))
    return untrimmed, residual


def decision_levels(record, vdd):
    """IF difference at each decision instant, the last six falling clock edges before done."""
    time = record["time"]
    release, done = release_and_done(record, vdd)
    falls = crossings(time, record["clk"], vdd / 2, rising=False)
    falls = falls[(falls > release) & (falls < done)]
    if falls.size < DECISIONS:
        raise MeasurementError(f"{falls.size} falling clock edges between the release and done, expected {DECISIONS}")
    return np.interp(falls[-DECISIONS:], time, record["ifd"])


def measure(record, vdd):
    time = record["time"]
    release, done = release_and_done(record, vdd)
    edges = crossings(time, record["clk"], vdd / 2, rising=True)
    cycles = int(np.count_nonzero((edges > release) & (edges <= done + 0.5e-9)))
    untrimmed, residual = signed_offsets(record, vdd)
    code = read_code(record, done + SETTLE_AFTER_DONE, vdd)
    return {
        "untrimmed_mv": abs(untrimmed) * 1e3,
        "residual_mv": abs(residual) * 1e3,
        "cycles": cycles,
        "spare_codes": min(code, 63 - code),
        "code": code,
    }


NAMES = ["ifd", "rstn", "done", "clk", "d0", "d1", "d2", "d3", "d4", "d5"]


def main(argv):
    """python3 -m meas.trim [RECORD]: RECORD (default trim.txt) is read from $SIGNOFF_DIR."""
    name = argv[1] if len(argv) > 1 else "trim.txt"
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("trim: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(read_columns(os.path.join(folder, name), NAMES), vdd)
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
