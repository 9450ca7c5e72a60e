"""Two settings of the trim bench, seed by seed, on figures that the LSB does not quantize."""

import pathlib
import sys

import numpy as np

from meas.tone import MeasurementError, read_columns
from meas.trim import NAMES, decision_levels, measure, signed_offsets


def figures(record, vdd, settle):
    untrimmed, residual = signed_offsets(record, vdd, settle)
    return {
        "untrimmed": untrimmed,
        "residual": residual,
        "decisions": decision_levels(record, vdd),
        "code": measure(record, vdd)["code"],
    }


def compare(reference, candidate):
    """Differences of the candidate from the reference, in volts, and whether the codes agree."""
    return {
        "untrimmed": candidate["untrimmed"] - reference["untrimmed"],
        "residual": candidate["residual"] - reference["residual"],
        "decision": float(np.max(np.abs(candidate["decisions"] - reference["decisions"]))),
        "same_code": candidate["code"] == reference["code"],
    }


def samples(folder):
    """{sample name: record path} of a signoff run folder: the runs are its sub-folders that hold trim.txt."""
    found = {path.parent.name.rsplit("_", 1)[-1]: path for path in sorted(pathlib.Path(folder).glob("*sample_*/trim.txt"))}
    if not found:
        raise MeasurementError(f"{folder}: no trim.txt in a sample folder")
    return found


def main(argv):
    """python3 -m meas.trim_compare VDD REFERENCE CANDIDATE [SETTLE_NS]"""
    try:
        vdd = float(argv[1])
        reference, candidate = samples(argv[2]), samples(argv[3])
        settle = float(argv[4]) * 1e-9 if len(argv) > 4 else None
    except (IndexError, ValueError, MeasurementError) as error:
        print(f"trim_compare: {error or main.__doc__}", file=sys.stderr)
        return 1
    if reference.keys() != candidate.keys():
        print("trim_compare: the two folders hold different samples", file=sys.stderr)
        return 1
    print("sample  untrimmed_mv  d_untrimmed_mv  residual_mv  d_residual_mv  d_decision_mv  code")
    worst = {"untrimmed": 0.0, "residual": 0.0, "decision": 0.0}
    for name in sorted(reference, key=int):
        try:
            first = figures(read_columns(reference[name], NAMES), vdd, 40e-9)
            second = figures(read_columns(candidate[name], NAMES), vdd, settle or 40e-9)
        except MeasurementError as error:
            print(f"trim_compare: sample {name}: {error}", file=sys.stderr)
            return 1
        delta = compare(first, second)
        for key in worst:
            worst[key] = max(worst[key], abs(delta[key]))
        code = f"{first['code']}" if delta["same_code"] else f"{first['code']} -> {second['code']}"
        print(f"{name:>6}  {first['untrimmed'] * 1e3:12.4f}  {delta['untrimmed'] * 1e3:14.4f}  "
              f"{first['residual'] * 1e3:11.4f}  {delta['residual'] * 1e3:13.4f}  {delta['decision'] * 1e3:13.4f}  {code}")
    print(f"worst  d_untrimmed {worst['untrimmed'] * 1e3:.4f} mV  d_residual {worst['residual'] * 1e3:.4f} mV  "
          f"d_decision {worst['decision'] * 1e3:.4f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
