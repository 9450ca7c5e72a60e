"""Step and integral nonlinearity of the trim DAC from its static sweep."""

import os
import sys

import numpy as np

from meas.tone import MeasurementError, print_figures

CODES = 64


def read_sweep(path):
    """Codes and IF differences from the bench's wrdata file: two columns, codes 0 to 63 in order."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape != (CODES, 2):
        raise MeasurementError(f"{path}: expected {CODES} rows of code and IF difference, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not a number")
    if not np.array_equal(data[:, 0], np.arange(CODES)):
        raise MeasurementError(f"{path}: the codes are not 0 to {CODES - 1} in order")
    return data[:, 1]


def nonlinearity(levels):
    """Worst DNL and INL in LSB against the end-point line, the LSB in volts and the code of the worst step.

    The DAC may run either way (ifp - ifn falls as the code rises), so the LSB keeps its sign and a
    step against the direction of the whole range reads as a DNL below -1.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise MeasurementError(f"expected {CODES} levels, found {levels.shape}")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if lsb == 0:
        raise MeasurementError("the end codes give the same level: the DAC does not move")
    dnl = np.diff(levels) / lsb - 1
    inl = (levels - (levels[0] + lsb * np.arange(CODES))) / lsb
    worst_step = int(np.argmax(np.abs(dnl)))
    return {
        "dnl_lsb": float(abs(dnl[worst_step])),
        "dnl_code": worst_step + 1,
        "inl_lsb": float(np.max(np.abs(inl))),
        "lsb_mv": float(abs(lsb) * 1e3),
    }


def main(argv):
    """python3 -m meas.dac [SWEEP]: SWEEP (default dac.txt) is read from $SIGNOFF_DIR."""
    name = argv[1] if len(argv) > 1 else "dac.txt"
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = nonlinearity(read_sweep(os.path.join(folder, name)))
    except MeasurementError as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
