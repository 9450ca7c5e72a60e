"""Gain, fT and IIP3 of the gm pair from a DC sweep of one finger."""

import math
import os
import sys

import numpy as np

from meas.tone import MeasurementError

DRAIN_CURRENT = 0.7e-3          # per side
TARGET_GM_OVER_ID = 13.0
LOAD_OHM = 850.0
SOURCE_OHM = 100.0              # differential


def taylor(gate_voltage, drain_current, bias, span=0.05):
    """First and third Taylor coefficients of the drain current about the bias point."""
    keep = np.abs(gate_voltage - bias) <= span
    if np.count_nonzero(keep) < 8:
        raise MeasurementError("too few sweep points about the bias")
    coefficients = np.polyfit(gate_voltage[keep] - bias, drain_current[keep], 5)
    first = coefficients[-2]
    third = coefficients[-4]
    return first, third


def pair_iip3_dbm(first, third):
    """IIP3 of a pseudo-differential pair, available power from a 100 ohm differential source.

    Each side sees half the differential input: i_diff = g1*v + g3*v^3/4, so the third-order
    intercept amplitude is v^2 = 16/3 * g1/|g3|. The input is taken as the source EMF.
    """
    if first <= 0 or third == 0:
        raise MeasurementError("the sweep gives no usable transconductance")
    amplitude_squared = 16.0 / 3.0 * first / abs(third)
    power_w = amplitude_squared / (8.0 * SOURCE_OHM)
    return 10.0 * math.log10(power_w / 1e-3)


def bias_point(gate_voltage, drain_current, target=TARGET_GM_OVER_ID):
    """Gate voltage where gm/ID first falls to the target, walking up from weak inversion."""
    gm = np.gradient(drain_current, gate_voltage)
    ratio = gm / drain_current
    below = np.nonzero(ratio <= target)[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError(f"gm/ID never crosses {target} in the sweep")
    k = below[0]
    fraction = (ratio[k - 1] - target) / (ratio[k - 1] - ratio[k])
    return float(gate_voltage[k - 1] + fraction * (gate_voltage[k] - gate_voltage[k - 1]))


def summarise(gate_voltage, drain_current, gate_capacitance):
    """Figures of one length: fingers, gm, gain, fT and IIP3 at 0.7 mA a side and gm/ID 13."""
    bias = bias_point(gate_voltage, drain_current)
    finger_current = float(np.interp(bias, gate_voltage, drain_current))
    fingers = DRAIN_CURRENT / finger_current
    first, third = taylor(gate_voltage, drain_current, bias)
    gm = first * fingers
    return {
        "fingers": fingers,
        "gm_ms": gm * 1e3,
        "gain_db": 20.0 * math.log10(2.0 / math.pi * gm * LOAD_OHM),
        "ft_ghz": first / (2.0 * math.pi * gate_capacitance) / 1e9,
        "iip3_dbm": pair_iip3_dbm(first, third),
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    log = open(os.path.join(folder, "run.log")).read() if os.path.exists(os.path.join(folder, "run.log")) else ""
    status = 0
    for length in ("0.3", "0.4", "0.5"):
        path = os.path.join(folder, f"gm_sweep_l{length}")
        try:
            data = np.loadtxt(path, ndmin=2)
            key = f"cgg_ff_{length} = "
            if key not in log:
                raise MeasurementError(f"no gate capacitance for L = {length} in run.log")
            cgg = float(log.split(key)[1].split()[0]) * 1e-15
            figures = summarise(data[:, 0], data[:, 1], cgg)
        except (OSError, ValueError, MeasurementError) as error:
            print(f"pair: L = {length}: {error}", file=sys.stderr)
            status = 1
            continue
        tag = length.replace(".", "p")
        for name, value in figures.items():
            print(f"{name}_l{tag} = {value:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
