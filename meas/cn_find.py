"""A part's bank code from the LO it leaves at the RF source, against the iso optimum of the same sample."""

import argparse
import math
import pathlib
import sys

import numpy as np

from meas.cn_cal import (CODES, PACKAGE, REFERENCE, ROOT, TOP, best_code, code_levels, environment, number,
                         run_ngspice)
from meas.leak import power_dbm
from meas.tone import MeasurementError, check_coherent, mean_value, print_figures, read_columns, window

BANKED = ROOT / "benches" / "cn_find.spice"
BARE = ROOT / "benches" / "cn_find_bare.spice"
MACRO_REFERENCE = ROOT / "benches" / "macro_reference.spice"
# The extracted macro is flat: a net inside a leaf keeps its instance as a prefix joined by "_".
MACRO_NAMES = {"xdut.xcomp.state": "xdut.xcomp_state", "xref.xcomp.state": "xref.xbare.xcomp_state"}

LO_HZ = 2.44e9
TRIM_BITS = 6
TRIM_TOP = 2 ** TRIM_BITS - 1
ISO_TRIM = 32                   # the iso bench's trim code
STOP = 20e-9
# Read from 39.7 ns in place of 10 ns, the difference moved by 0.012 uV against a 6 uV step (tt, seed 1).
WINDOW = (10e-9, 10e-9 + 24 / LO_HZ)
SAME_SAMPLE_V = 1e-9


# PHASORS

def phasor(time, signal, frequency, start, stop, harmonics=4):
    """Complex peak amplitude of one tone against cos(2 pi f t), over whole periods.

    The simulator's time points neither fall evenly nor on the window's ends, so the tone is fitted
    by least squares with a DC level and its first harmonics rather than taken by a DFT.
    """
    check_coherent(frequency, start, stop)
    keep = window(time, start, stop)
    angle = 2 * math.pi * frequency * time[keep]
    columns = [np.ones_like(angle)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    fit = np.linalg.lstsq(np.column_stack(columns), signal[keep], rcond=None)[0]
    return complex(fit[1], -fit[2])


def zero_code(code1, difference1, code2, difference2):
    """The bank code where the trim-reversing part of the LO, linear in the code, is least.

    difference1 and difference2 are phasor(d=63) - phasor(d=0) at bank codes code1 and code2.
    """
    if code1 == code2:
        raise MeasurementError("the two bank codes are the same")
    slope = difference2 - difference1
    if abs(slope) == 0:
        raise MeasurementError("the difference does not move with the bank code")
    return code1 - (difference1 * slope.conjugate()).real / abs(slope) ** 2 * (code2 - code1)


def line_figures(code1, difference1, code2, difference2, found, difference_found):
    """How far the difference at the found code lies from the line, and the line from zero, in code steps."""
    step = (difference2 - difference1) / (code2 - code1)
    predicted = difference1 + step * (found - code1)
    # the line's nearest approach to zero, the part that no code cancels
    stray = abs((difference1 * step.conjugate()).imag) / abs(step)
    return {
        "step_uv": abs(step) * 1e6,
        "line_error_codes": abs(difference_found - predicted) / abs(step),
        "stray_codes": stray / abs(step),
        "found_left_codes": abs(difference_found) / abs(step),
    }


def rounded_code(value, top):
    """The nearest code, which must lie in 0..top."""
    if not math.isfinite(value):
        raise MeasurementError("the code is not a number")
    code = int(math.floor(value + 0.5))
    if not 0 <= code <= top:
        raise MeasurementError(f"code {value:.2f} lies outside 0 to {top}")
    return code


def trim_null(offset_low, offset_high):
    """The trim code that nulls the IF offset, interpolated from codes 0 and 63."""
    if not offset_low < 0 < offset_high:
        raise MeasurementError(f"IF offsets {offset_low * 1e3:.3f} mV at code 0 and {offset_high * 1e3:.3f} mV "
                               f"at code {TRIM_TOP} do not bracket zero")
    return rounded_code(TRIM_TOP * -offset_low / (offset_high - offset_low), TRIM_TOP)


# RUNS

def trim_levels(code, vdd):
    if not 0 <= code <= TRIM_TOP:
        raise MeasurementError(f"trim code {code} lies outside 0 to {TRIM_TOP}")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(TRIM_BITS)]


def set_codes(vdd, trim, bank=None):
    lines = [f"alter vd{bit} dc = {level:g}" for bit, level in enumerate(trim_levels(trim, vdd))]
    if bank is not None:
        lines += [f"alter vcn{bit} dc = {level:g}" for bit, level in enumerate(code_levels(bank, vdd))]
    return lines


def record_name(trim, bank=None):
    return f"cn_d{trim:02d}.txt" if bank is None else f"cn_d{trim:02d}_b{bank:02d}.txt"


def control(vdd, runs, check, sweep=(), banked=True):
    """Control lines: the same-sample operating point, the iso points, then the transients.

    check is (trim, bank) for the operating point that every run of one sample prints; runs and
    sweep hold (trim, bank) pairs and bank codes. bank is None on the bare circuit.
    """
    lines = [".control", "set num_threads=1"]
    lines += set_codes(vdd, *check) + ["op", "let ifd = v(ifp)-v(ifn)", 'echo "cn_op $&ifd"']
    for bank in sweep:
        lines += set_codes(vdd, ISO_TRIM, bank) + [
            "ac lin 1 2.45g 2.45g",
            "let with_db = real(db((v(xdut.dp)-v(xdut.dn))/(v(xdut.gp)-v(xdut.gn))))",
            f'echo "cn_iso {bank} $&with_db"',
        ]
    for trim, bank in runs:
        lines += set_codes(vdd, trim, bank) + [
            f"tran 10p {STOP:g} 0 10p",
            "let lo_v = v(xrf.sp)-v(xrf.sn)",
            "let ifd = v(ifp)-v(ifn)",
            f"wrdata {record_name(trim, bank)} lo_v ifd",
        ]
    return "\n".join(lines + [".endc"])


def deck_text(setting, template, body, top=TOP):
    """A deck over the schematic top (top), or over the extracted macro, which the netlist holds (top None)."""
    text = template.read_text()
    if top is None:
        includes = [setting["header"], setting["netlist"], PACKAGE, MACRO_REFERENCE]
        for name, flat in MACRO_NAMES.items():
            text = text.replace(f"v({name})", f"v({flat})")
    else:
        includes = [setting["header"], setting["netlist"], PACKAGE, top, REFERENCE]
    lines = ["cn_find: the LO at the RF source at two trim codes, for the bank code"]
    lines += [f'.include "{path}"' for path in includes]
    return "\n".join(lines) + "\n\n" + text + "\n" + body + "\n.end\n"


def read_log(text):
    """The same-sample operating point and the iso points from a run's log."""
    check, table = None, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "cn_op":
            if len(fields) != 2 or check is not None:
                raise MeasurementError(f"unreadable or repeated {line!r}")
            check = number(fields[1], line)
        elif fields[0] == "cn_iso":
            if len(fields) != 3 or not fields[1].isdigit() or int(fields[1]) in table:
                raise MeasurementError(f"unreadable or repeated {line!r}")
            table[int(fields[1])] = number(fields[2], line)
    if check is None:
        raise MeasurementError("the operating point of the sample check is missing")
    return check, table


def reading(folder, trim, bank=None):
    """The LO phasor at the RF source and the mean IF difference of one transient."""
    record = read_columns(folder / record_name(trim, bank), ["lo", "ifd"])
    return (phasor(record["time"], record["lo"], LO_HZ, *WINDOW),
            mean_value(record["time"], record["ifd"], *WINDOW))


def run(setting, name, template, body, top):
    deck = setting["folder"] / f"{name}.spice"
    deck.write_text(deck_text(setting, template, body, top))
    return read_log(run_ngspice(deck, setting["folder"]))


def same_sample(first, second, what):
    if abs(first - second) > SAME_SAMPLE_V:
        raise MeasurementError(f"{what}: the check operating point moved from {first * 1e3:.6f} to "
                               f"{second * 1e3:.6f} mV, so the runs did not see the same sample")


# PROCEDURE

def banked_part(setting, codes, held, top):
    folder, vdd = setting["folder"], setting["vdd"]
    code1, code2 = codes
    check = (0, code1)
    runs = [(0, code1), (TRIM_TOP, code1), (0, code2), (TRIM_TOP, code2)]
    op1, table = run(setting, "cn_find_codes", BANKED, control(vdd, runs, check, range(CODES)), top)
    best = best_code(table)
    low1, offset_low = reading(folder, 0, code1)
    high1, offset_high = reading(folder, TRIM_TOP, code1)
    low2, _ = reading(folder, 0, code2)
    high2, _ = reading(folder, TRIM_TOP, code2)
    difference1, difference2 = high1 - low1, high2 - low2
    zero = zero_code(code1, difference1, code2, difference2)
    found = rounded_code(zero, CODES - 1)
    null = trim_null(offset_low, offset_high)

    # Second run: the same deck text and seed, so the same draws; the check point shows it.
    runs = [(0, found), (TRIM_TOP, found), (null, found)] + ([(null, held)] if held is not None else [])
    op2, repeat = run(setting, "cn_find_check", BANKED, control(vdd, runs, check, [found]), top)
    same_sample(op1, op2, "banked circuit")
    if abs(repeat[found] - table[found]) > 1e-6:
        raise MeasurementError(f"isolation at code {found} changed from {table[found]:.6f} to {repeat[found]:.6f} dB")
    low, _ = reading(folder, 0, found)
    high, _ = reading(folder, TRIM_TOP, found)
    calibrated, _ = reading(folder, null, found)
    figures = {
        "found_code": found,
        "zero_code": zero,
        "iso_best_code": best,
        "found_off_codes": abs(found - best),
        "isolation_loss_db": table[best] - table[found],
        "isolation_best_db": table[best],
    }
    figures.update(line_figures(code1, difference1, code2, difference2, found, high - low))
    figures.update({
        "d1_re_uv": difference1.real * 1e6, "d1_im_uv": difference1.imag * 1e6,
        "d2_re_uv": difference2.real * 1e6, "d2_im_uv": difference2.imag * 1e6,
        "if_code0_mv": offset_low * 1e3, "if_code63_mv": offset_high * 1e3,
        "trim_null_code": null,
        "check_op_mv": op1 * 1e3,
        "lo_calibrated_uv": abs(calibrated) * 1e6, "lo_calibrated_dbm": power_dbm(abs(calibrated)),
    })
    if held is not None:
        fixed, _ = reading(folder, null, held)
        figures.update({"held_code": held, "lo_held_uv": abs(fixed) * 1e6, "lo_held_dbm": power_dbm(abs(fixed))})
    return figures


def bare_part(setting, top):
    folder, vdd = setting["folder"], setting["vdd"]
    check = (0, None)
    op1, _ = run(setting, "cn_find_bare_codes", BARE, control(vdd, [(0, None), (TRIM_TOP, None)], check), top)
    _, offset_low = reading(folder, 0)
    _, offset_high = reading(folder, TRIM_TOP)
    null = trim_null(offset_low, offset_high)
    op2, _ = run(setting, "cn_find_bare_null", BARE, control(vdd, [(null, None)], check), top)
    same_sample(op1, op2, "bare circuit")
    bare, _ = reading(folder, null)
    return {"bare_trim_null_code": null, "lo_bare_uv": abs(bare) * 1e6, "lo_bare_dbm": power_dbm(abs(bare))}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.cn_find")
    parser.add_argument("--codes", default="8,23", help="the two bank codes of the readings")
    parser.add_argument("--held", type=int, help="a code held for every part, read at the trim null")
    parser.add_argument("--bare", action="store_true", help="also the bare core at its own trim null")
    parser.add_argument("--macro", action="store_true",
                        help="the extracted macro and its bare twin (alrmix_bare) in place of the schematic top")
    options = parser.parse_args(argv)
    try:
        codes = tuple(int(code) for code in options.codes.split(","))
    except ValueError:
        parser.error(f"--codes {options.codes}: two codes are needed")
    if len(codes) != 2 or codes[0] == codes[1] or not all(0 <= code < CODES for code in codes):
        parser.error(f"--codes {options.codes}: two different codes from 0 to {CODES - 1} are needed")
    if options.held is not None and not 0 <= options.held < CODES:
        parser.error(f"--held {options.held} lies outside 0 to {CODES - 1}")
    return codes, options.held, options.bare, options.macro


def main(argv, top=TOP):
    """python3 -m meas.cn_find [--codes B1,B2] [--held CODE] [--bare] [--macro]: run by signoff in $SIGNOFF_DIR."""
    codes, held, bare, macro = arguments(argv[1:])
    if macro:
        top = None
    try:
        setting = environment()
        if (setting["folder"] / ".spiceinit").exists():
            raise MeasurementError(f"{setting['folder'] / '.spiceinit'} would replace the run's own ngspice settings")
        figures = banked_part(setting, codes, held, top)
        if bare:
            figures.update(bare_part(setting, top))
    except (MeasurementError, OSError) as error:
        print(f"cn_find: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
