"""Conversion gain and supply power from the conv bench's record."""

import os
import sys

from meas.tone import MeasurementError, gain_db, read_columns, supply_power_mw, tone_amplitude

IF_HZ = 10e6
RF_HZ = 2.45e9
WINDOW = (200e-9, 300e-9)


def measure(path, window=WINDOW):
    record = read_columns(path, ["ifd", "rfd", "vdd", "idd"])
    time = record["time"]
    start, stop = window
    if_amplitude = tone_amplitude(time, record["ifd"], IF_HZ, start, stop)
    rf_amplitude = tone_amplitude(time, record["rfd"], RF_HZ, start, stop)
    return {
        "gain_db": gain_db(if_amplitude, rf_amplitude),
        "power_mw": supply_power_mw(time, record["vdd"], record["idd"], start, stop),
        "if_mv": if_amplitude * 1e3,
        "rf_mv": rf_amplitude * 1e3,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(os.path.join(folder, "conv.txt"))
    except MeasurementError as error:
        print(f"conv: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
