"""LO power that reaches the RF source, from the lo_leak bench's record."""

import math
import os
import sys

from meas.tone import MeasurementError, read_columns, tone_amplitude

LO_HZ = 2.44e9
SOURCE_OHM = 100.0
WINDOW = (100e-9, 200e-9)


def power_dbm(amplitude, resistance=SOURCE_OHM):
    """Power of a sine of this peak amplitude across a resistance, in dBm."""
    if amplitude <= 0:
        raise MeasurementError("the LO tone at the source is zero: no power can be taken")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


def measure(path):
    record = read_columns(path, ["with", "bare"])
    time = record["time"]
    with_dbm = power_dbm(tone_amplitude(time, record["with"], LO_HZ, *WINDOW))
    bare_dbm = power_dbm(tone_amplitude(time, record["bare"], LO_HZ, *WINDOW))
    return {
        "lo_at_source_dbm": with_dbm,
        "lo_at_source_bare_dbm": bare_dbm,
        "lo_leak_cut_db": bare_dbm - with_dbm,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(os.path.join(folder, "lo_leak.txt"))
    except MeasurementError as error:
        print(f"lo_leak: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
