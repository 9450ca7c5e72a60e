"""The model's offset, trim and comparator parameters from block runs of the whole circuit, and the search on the model."""

import os
import pathlib
import re
import subprocess
import sys
import time

from meas.tone import MeasurementError, environment, mean_value, print_figures, read_columns
from meas.trim import LO_HZ, AVERAGE_PERIODS, NAMES, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "model_cal.spice"
CHECK = ROOT / "benches" / "model_cal_check.spice"
SEARCH = ROOT / "benches" / "model_cal_search.spice"
SEARCH_WRAPPER = ROOT / "benches" / "search.spice"
OSDI = ROOT / "build" / "model" / "alrmix.osdi"

STATES = ("a", "b")
LABELS = ("code32", "bit0", "bit1", "bit2", "bit3", "bit4", "code0", "cal")
TRIALS = 7
RUNNING_PERIODS = 20
RUNNING_STOP = 22e-9
SHIFT_STOP = 35e-9
SHIFT_CURRENT = 5e-6
CHECK_STOP = 100e-9
CHECK_STEP_STOP = 50e-9

# ngspice reports most trouble in its log and still exits with 0: a failed operating point becomes a
# transient one, a d_cosim library that does not load leaves its outputs at zero, an alter on an
# unknown value is skipped.
TROUBLE = re.compile(r"error|fail|warning|transient op|too small|singular|no such|cannot|message:", re.IGNORECASE)


# READING THE BLOCK RUNS

def number(text, line):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"not a number in {line!r}") from error
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasurementError(f"not a finite number in {line!r}")
    return value


def read_blocks(text):
    """Operating points, comparator trials and the gate LO peak from the block runs' log."""
    ops, trials, scalars = {}, [], {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        if key in ("op", "reset"):
            if len(fields) != 4 or fields[1] not in STATES or fields[2] not in LABELS:
                raise MeasurementError(f"unreadable operating point {line!r}")
            name = (key, fields[1], fields[2])
            if name in ops:
                raise MeasurementError(f"operating point {' '.join(name)} printed twice")
            ops[name] = number(fields[3], line)
        elif key == "trial":
            if len(fields) != 5:
                raise MeasurementError(f"unreadable trial {line!r}")
            trials.append(tuple(number(field, line) for field in fields[1:]))
        elif key in ("lo_peak", "vlo", "shift_ohms"):
            if len(fields) != 2 or key in scalars:
                raise MeasurementError(f"unreadable or repeated {line!r}")
            scalars[key] = number(fields[1], line)
    for key in ("lo_peak", "vlo", "shift_ohms"):
        if key not in scalars:
            raise MeasurementError(f"{key} missing from the block runs")
    return ops, trials, scalars


# OFFSET AND TRIM

def trim_parameters(ops, running, scale=1.0):
    """vos, step0 to step5 and vcal in volts.

    vos is the mean IF difference with the LO running (code 32, cal low). The steps and vcal are
    each the mean of the two held quad states times scale: step0 to step4 the rise from code 32 as
    bit k goes high, step5 the rise from code 0 to code 32, vcal the fall at code 32 as cal goes
    high. These are the terms of the model's vtrim.
    """
    if not scale > 0:
        raise MeasurementError(f"impedance scale {scale}: the IF shift changed sign with the LO running")
    mean = {}
    for label in LABELS:
        values = []
        for state in STATES:
            if ("op", state, label) not in ops:
                raise MeasurementError(f"operating point {label} in state {state} missing")
            values.append(ops[("op", state, label)])
        mean[label] = sum(values) / len(values)
    parameters = {"vos": running}
    for bit in range(5):
        parameters[f"step{bit}"] = scale * (mean[f"bit{bit}"] - mean["code32"])
    parameters["step5"] = scale * (mean["code32"] - mean["code0"])
    parameters["vcal"] = scale * (mean["code32"] - mean["cal"])
    for name, value in parameters.items():
        if name != "vos" and value <= 0:
            raise MeasurementError(f"{name} is {value * 1e3:.4f} mV: the DAC does not move the IF its way")
    return parameters


def lsb(parameters):
    """Mean step per code over the whole range, in volts."""
    return sum(parameters[f"step{bit}"] for bit in range(6)) / 63


# COMPARATOR

def decision(set_level, reset_level, out_level, vdd):
    """True when the comparator decided ifp above ifn; a half-way or contradicting latch fails."""
    low, high = 0.2 * vdd, 0.8 * vdd
    if set_level < low and reset_level > high and out_level > high:
        return True
    if reset_level < low and set_level > high and out_level < low:
        return False
    raise MeasurementError(f"no clean decision: set_n {set_level:.3f} V, reset_n {reset_level:.3f} V, "
                           f"out {out_level:.3f} V")


def trip_point(trials, vdd, expected=TRIALS):
    """ifp - ifn at which cmp turns high, and the width of its bracket, in volts.

    Each trial is (IF difference, set_n, reset_n, out). The trip lies between the lowest IF
    difference decided high and the highest decided low.
    """
    if len(trials) != expected:
        raise MeasurementError(f"{len(trials)} comparator trials, expected {expected}")
    highs, lows = [], []
    for ifd, set_level, reset_level, out_level in trials:
        (highs if decision(set_level, reset_level, out_level, vdd) else lows).append(ifd)
    if not highs or not lows:
        raise MeasurementError("every trial decided the same way: the trip point lies outside the bracket")
    if min(highs) <= max(lows):
        raise MeasurementError(f"a trial at {min(highs) * 1e3:.4f} mV decided high and one at "
                               f"{max(lows) * 1e3:.4f} mV low")
    return (min(highs) + max(lows)) / 2, min(highs) - max(lows)


# MODEL

def model_card(name, parameters, vcmp):
    values = dict(parameters, vcmp=vcmp)
    order = ["vos"] + [f"step{bit}" for bit in range(6)] + ["vcal", "vcmp"]
    return f".model {name} alrmix " + " ".join(f"{key}={values[key]:.6e}" for key in order)


# LO RUNNING

def lo_mean(record, stop, periods=AVERAGE_PERIODS):
    """Mean IF difference over the whole LO periods that end at stop."""
    return mean_value(record["time"], record["ifd"], stop - periods / LO_HZ, stop)


def running_figures(record, shift_ohms):
    """Offset with the LO running, in volts, and the scale of the held IF impedance.

    shift_ohms is the held IF difference per ampere of shift; the record's Istep step gives the
    same with the LO running.
    """
    offset = lo_mean(record, RUNNING_STOP, RUNNING_PERIODS)
    shifted = lo_mean(record, SHIFT_STOP, RUNNING_PERIODS)
    return offset, (shifted - offset) / SHIFT_CURRENT / shift_ohms


# CHECK

def check_figures(ops, bench, long, step):
    """The held and the bench's offsets and lowest step against longer runs after a reset, in mV.

    bench holds the parameters the bench gives the model; long and step are the records of 100 ns at
    code 32 and 50 ns at code 33 with the LO running.
    """
    held = held_offset(ops)
    if ("reset", "a", "code32") not in ops:
        raise MeasurementError("the operating point after the reset is missing")
    before, after = ops[("op", "a", "code32")], ops[("reset", "a", "code32")]
    if abs(after - before) > 1e-9:
        raise MeasurementError(f"state a moved from {before * 1e3:.6f} to {after * 1e3:.6f} mV across the reset")
    running = lo_mean(long, CHECK_STOP)
    step0 = lo_mean(step, CHECK_STEP_STOP) - running
    return {
        "held_mv": held * 1e3,
        "reset_change_uv": (after - before) * 1e6,
        "held_a_mv": before * 1e3,
        "held_b_mv": ops[("op", "b", "code32")] * 1e3,
        "running_mv": running * 1e3,
        "bench_mv": bench["vos"] * 1e3,
        "held_error_mv": (held - running) * 1e3,
        "bench_error_mv": (bench["vos"] - running) * 1e3,
        "step0_running_mv": step0 * 1e3,
        "step0_bench_mv": bench["step0"] * 1e3,
        "step0_error_mv": (bench["step0"] - step0) * 1e3,
    }


def held_offset(ops):
    """Mean of the two held quad states' offsets at code 32 with cal low, in volts."""
    values = []
    for state in STATES:
        if ("op", state, "code32") not in ops:
            raise MeasurementError(f"operating point code32 in state {state} missing")
        values.append(ops[("op", state, "code32")])
    return sum(values) / len(values)


# RUNNING

def run_ngspice(deck, folder):
    """Run one deck in batch mode; any error, failure or warning in its log fails the run."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exited with {result.returncode}")
    lines = trouble(log)
    if lines:
        raise MeasurementError(f"{deck.name}: {lines[0].strip()}")
    return log


def trouble(log):
    return [line for line in log.splitlines() if TROUBLE.search(line)]


def deck_text(title, includes, *bodies):
    lines = [title] + [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n\n" + "\n".join(bodies) + "\n.end\n"


def block_runs(setting, check=False):
    folder = setting["folder"]
    if (folder / ".spiceinit").exists():
        raise MeasurementError(f"{folder / '.spiceinit'} would replace the run's own ngspice settings")
    bodies = [BLOCKS.read_text()] + ([CHECK.read_text()] if check else [])
    deck = folder / "model_cal_blocks.spice"
    deck.write_text(deck_text("model_cal: block runs of the whole circuit for the model's offset, trim and comparator",
                              [setting["header"], setting["netlist"], ROOT / "benches" / "package.spice",
                               ROOT / "ip" / "alrmix.spice"], *bodies))
    return read_blocks(run_ngspice(deck, folder))


def spice_init():
    """The .spiceinit of the model search: the run's own settings, then the OSDI library.

    ngspice reads a .spiceinit in its working folder in place of the one under SPICE_USERINIT_DIR,
    and the OSDI library must be loaded before the deck is read.
    """
    lines = []
    if os.environ.get("SPICE_USERINIT_DIR"):
        lines = (pathlib.Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit").read_text().splitlines()
    return "\n".join(lines + [f"osdi {OSDI}"]) + "\n"


def model_search(setting, parameters, vcmp):
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI} is missing: make build")
    # The model runs in a folder of its own, so its .spiceinit never reaches the block runs.
    folder = setting["folder"] / "model"
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(spice_init())
    # d_cosim does not expand $ROOT, so the search wrapper is written out with the root filled in.
    (folder / "search.spice").write_text(SEARCH_WRAPPER.read_text().replace("$ROOT", str(ROOT)))
    deck = folder / "model_cal_search.spice"
    deck.write_text(deck_text("model_cal: the search on the model with the block runs' parameters",
                              [setting["header"], setting["netlist"], ROOT / "benches" / "package.spice",
                               folder / "search.spice"],
                              model_card("alrmix_cal", parameters, vcmp), SEARCH.read_text()))
    run_ngspice(deck, folder)
    return measure(read_columns(folder / "model_search.txt", NAMES), setting["vdd"])


def bench(setting):
    start = time.monotonic()
    ops, trials, scalars = block_runs(setting)
    parameters, scale = running_parameters(setting, ops, scalars)
    vcmp, width = trip_point(trials, setting["vdd"])
    blocks_done = time.monotonic()
    figures = model_search(setting, parameters, vcmp)
    print(f"model_cal: block runs {blocks_done - start:.1f} s, model search {time.monotonic() - blocks_done:.1f} s",
          file=sys.stderr)
    return {
        "residual_mv": figures["residual_mv"],
        "untrimmed_mv": figures["untrimmed_mv"],
        "code": figures["code"],
        "cycles": figures["cycles"],
        "vos_mv": parameters["vos"] * 1e3,
        "vos_held_mv": held_offset(ops) * 1e3,
        "vcmp_mv": vcmp * 1e3,
        "vcmp_bracket_mv": width * 1e3,
        "lsb_mv": lsb(parameters) * 1e3,
        "step0_mv": parameters["step0"] * 1e3,
        "vcal_mv": parameters["vcal"] * 1e3,
        "step_scale": scale,
        "lo_peak_v": scalars["lo_peak"],
    }


def check(setting):
    ops, trials, scalars = block_runs(setting, check=True)
    folder = setting["folder"]
    parameters, scale = running_parameters(setting, ops, scalars)
    return check_figures(ops, parameters, read_columns(folder / "model_cal_check.txt", ["ifd"]),
                         read_columns(folder / "model_cal_check_step.txt", ["ifd"]))


def running_parameters(setting, ops, scalars):
    record = read_columns(setting["folder"] / "model_cal_lo.txt", ["ifd"])
    offset, scale = running_figures(record, scalars["shift_ohms"])
    return trim_parameters(ops, offset, scale), scale


def main(argv):
    """python3 -m meas.model_cal [check]: run from the project root by signoff, in $SIGNOFF_DIR."""
    mode = argv[1] if len(argv) > 1 else "bench"
    if mode not in ("bench", "check"):
        print(f"model_cal: unknown mode {mode!r}", file=sys.stderr)
        return 2
    try:
        setting = environment()
        figures = bench(setting) if mode == "bench" else check(setting)
    except (MeasurementError, OSError) as error:
        print(f"model_cal: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
