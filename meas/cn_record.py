"""Records of the bank's runs: the design table at each corner, and each part's found code against its iso optimum."""

import math
import pathlib
import re
import sys

from meas.tone import MeasurementError

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
TABLE_FIGURES = ("best_code", "improvement_db", "spare_codes")
FIND_FIGURES = ("found_code", "zero_code", "iso_best_code", "found_off_codes", "isolation_loss_db", "line_error_codes",
                "stray_codes", "step_uv", "trim_null_code", "lo_calibrated_dbm")
LEAK_FIGURES = ("lo_held_dbm", "lo_bare_dbm")
TEMPERATURE_FIGURES = ("best_code", "improvement_db", "isolation_db")
# cn_find and cn_cal print the isolation at the best code to four decimals
SAME_PART_DB = 2e-4


def read_figures(path, names):
    """The figures a command printed as 'name = value' in its log; every name asked for must be there."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"{path}: not a number in {line!r}") from error
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: not a finite number in {line!r}")
            figures[match.group(1)] = value
    for name in names:
        if name not in figures:
            raise MeasurementError(f"{path}: {name} missing")
    return figures


# DESIGN TABLE

def table_lines(runs, code):
    """One line a corner, then what the code held from 27 C gives at each corner against its own best.

    runs holds (corner, figures) pairs; figures carry improvement_codeNN_db for every code.
    """
    lines = ["corner best_code improvement_db spare_codes"]
    for corner, figures in runs:
        lines.append(f"{corner} {int(figures['best_code'])} {figures['improvement_db']:.2f} {int(figures['spare_codes'])}")
    lines.append(f"code {code}, the tt best code at 27 C, at each corner: improvement, and the loss against the corner's own best")
    for corner, figures in runs:
        name = f"improvement_code{code:02d}_db"
        if name not in figures:
            raise MeasurementError(f"{corner}: {name} missing")
        held = figures[name]
        lines.append(f"{corner} code {code}: {held:.2f} dB, {figures['improvement_db'] - held:.2f} dB under "
                     f"code {int(figures['best_code'])}")
    return lines


def sample_lines(runs):
    """One line a sample; runs holds (corner, sample, figures)."""
    lines = ["corner sample best_code improvement_db spare_codes"]
    for corner, sample, figures in runs:
        lines.append(f"{corner} {sample} {int(figures['best_code'])} {figures['improvement_db']:.2f} "
                     f"{int(figures['spare_codes'])}")
    return lines


# FOUND CODES

def find_lines(runs):
    """One line a sample and a verdict on each; runs holds (corner, sample, figures).

    Returns the lines and the samples whose found code lies more than one code from the iso optimum.
    """
    names = FIND_FIGURES + LEAK_FIGURES
    lines = ["corner sample " + " ".join(names)]
    missed = []
    for corner, sample, figures in runs:
        values = []
        for name in names:
            value = figures.get(name)
            values.append("-" if value is None else f"{value:g}" if name.endswith("code") else f"{value:.4g}")
        lines.append(f"{corner} {sample} " + " ".join(values))
    for corner, sample, figures in runs:
        off = abs(figures["found_code"] - figures["iso_best_code"])
        if off != figures["found_off_codes"]:
            raise MeasurementError(f"{corner} sample {sample}: found_off_codes disagrees with the codes")
        verdict = "within one code" if off <= 1 else f"{off:g} codes off"
        if off > 1:
            missed.append((corner, sample))
        lines.append(f"{corner} sample {sample}: found {figures['found_code']:g} (zero at {figures['zero_code']:.2f}), "
                     f"iso optimum {figures['iso_best_code']:g}: {verdict}")
    return lines, missed


# TEMPERATURE

def temperature_lines(found_runs, cal_runs, reference):
    """What each part's code, found at the reference corner, gives at every corner of cn_cal against that corner's best.

    found_runs holds (corner, sample, figures) of cn_find, cal_runs those of cn_cal. One sample number is one
    part only if the deck draws the same mismatch, so cn_cal at the reference corner must repeat cn_find's
    iso optimum and its isolation.
    """
    found = {sample: figures for corner, sample, figures in found_runs if corner == reference}
    if not found:
        raise MeasurementError(f"cn_find has no sample at {reference}")
    table = {(corner, sample): figures for corner, sample, figures in cal_runs}
    for sample, figures in found.items():
        own = table.get((reference, sample))
        if own is None:
            raise MeasurementError(f"cn_cal has no {reference} sample {sample}")
        if (own["best_code"] != figures["iso_best_code"]
                or abs(own["isolation_db"] - figures["isolation_best_db"]) > SAME_PART_DB):
            raise MeasurementError(f"{reference} sample {sample}: cn_cal gives code {own['best_code']:g} at "
                                   f"{own['isolation_db']:.4f} dB, cn_find code {figures['iso_best_code']:g} at "
                                   f"{figures['isolation_best_db']:.4f} dB, so they are not the same part")
    corners = [reference] + sorted({corner for corner, _ in table} - {reference})
    lines = ["corner sample found_code best_code improvement_best_db improvement_found_db loss_db"]
    for corner in corners:
        for sample in sorted(found):
            figures = table.get((corner, sample))
            if figures is None:
                raise MeasurementError(f"cn_cal has no {corner} sample {sample}")
            code = int(found[sample]["found_code"])
            name = f"improvement_code{code:02d}_db"
            if name not in figures:
                raise MeasurementError(f"{corner} sample {sample}: {name} missing")
            lines.append(f"{corner} {sample} {code} {int(figures['best_code'])} {figures['improvement_db']:.2f} "
                         f"{figures[name]:.2f} {figures['improvement_db'] - figures[name]:.2f}")
    return lines


def samples_in(base, names, corner=None):
    """(corner, sample, figures) for every sample folder in one bench's folder, or for one corner's."""
    runs = []
    for path in sorted(pathlib.Path(base).glob("*_sample_*")):
        match = SAMPLE.match(path.name)
        if match and corner in (None, match.group(1)):
            runs.append((match.group(1), int(match.group(2)), read_figures(path / "command.log", names)))
    if not runs:
        raise MeasurementError(f"{base}: no sample folders" + (f" of {corner}" if corner else ""))
    return sorted(runs, key=lambda run: (run[0], run[1]))


def sample_runs(folder, bench, names=FIND_FIGURES):
    """(corner, sample, figures) for every sample folder of one bench under a signoff --out folder."""
    return samples_in(pathlib.Path(folder) / "spec" / bench, names)


def main(argv):
    """python3 -m meas.cn_record find OUT... | table CODE CORNER=RUN,SAMPLES... | temperature CORNER FIND_OUT CAL_OUT

    OUT is a signoff --out folder, RUN a corner's nominal run folder and SAMPLES the folder of its sample folders.
    """
    try:
        if len(argv) >= 3 and argv[1] == "find":
            runs = [run for folder in argv[2:] for run in sample_runs(folder, "cn_find")]
            lines, missed = find_lines(runs)
            print("\n".join(lines))
            return 1 if missed else 0
        if len(argv) >= 4 and argv[1] == "table":
            code = int(argv[2])
            runs, samples = [], []
            for entry in argv[3:]:
                corner, _, folders = entry.partition("=")
                nominal, _, sampled = folders.partition(",")
                if not sampled:
                    raise MeasurementError(f"{entry}: CORNER=RUN,SAMPLES is needed")
                runs.append((corner, read_figures(pathlib.Path(nominal) / "command.log", TABLE_FIGURES)))
                samples += samples_in(sampled, TABLE_FIGURES, corner)
            print("\n".join(table_lines(runs, code)))
            print("mismatch samples (fixed seeds):")
            print("\n".join(sample_lines(samples)))
            return 0
        if len(argv) == 5 and argv[1] == "temperature":
            found = sample_runs(argv[3], "cn_find", FIND_FIGURES + ("isolation_best_db",))
            calibrated = sample_runs(argv[4], "cn_cal", TEMPERATURE_FIGURES)
            print("\n".join(temperature_lines(found, calibrated, argv[2])))
            return 0
    except (MeasurementError, ValueError) as error:
        print(f"cn_record: {error}", file=sys.stderr)
        return 1
    print(main.__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
