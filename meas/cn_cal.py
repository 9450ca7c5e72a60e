"""Drain-to-gate isolation of the whole circuit at every bank code, and the best code, at one corner."""

import math
import pathlib
import re
import subprocess
import sys

from meas.tone import MeasurementError, environment, print_figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
BANKED = ROOT / "benches" / "cn_cal.spice"
BARE = ROOT / "benches" / "cn_cal_bare.spice"
PACKAGE = ROOT / "benches" / "package.spice"
TOP = ROOT / "ip" / "alrmix.spice"
REFERENCE = ROOT / "benches" / "cn_reference.spice"

BITS = 5
CODES = 2 ** BITS

# ngspice reports most trouble in its log and still exits with 0: a failed operating point becomes a
# transient one, and an alter on an unknown device is skipped with a message.
TROUBLE = re.compile(r"error|fail|warning|transient op|too small|singular|no such|cannot|message:", re.IGNORECASE)


# TABLE

def best_code(table):
    """The code of the highest isolation; table maps every code 0..31 to its isolation in dB."""
    missing = sorted(set(range(CODES)) - set(table))
    if missing:
        raise MeasurementError(f"no isolation at code {missing[0]}")
    extra = sorted(set(table) - set(range(CODES)))
    if extra:
        raise MeasurementError(f"code {extra[0]} lies outside 0 to {CODES - 1}")
    for code, value in table.items():
        if not math.isfinite(value):
            raise MeasurementError(f"isolation at code {code} is not a number")
    return max(range(CODES), key=lambda code: table[code])


def spare_codes(code):
    if not 0 <= code < CODES:
        raise MeasurementError(f"code {code} lies outside 0 to {CODES - 1}")
    return min(code, CODES - 1 - code)


def figures(table, bare_db):
    """The bench's figures from the isolation at each code and the bare core's, all in dB."""
    if not math.isfinite(bare_db):
        raise MeasurementError("the bare core's isolation is not a number")
    best = best_code(table)
    result = {
        "best_code": best,
        "improvement_db": table[best] - bare_db,
        "spare_codes": spare_codes(best),
        "isolation_db": table[best],
        "isolation_bare_db": bare_db,
    }
    for code in range(CODES):
        result[f"improvement_code{code:02d}_db"] = table[code] - bare_db
    return result


# READING THE LOG

def number(text, line):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"not a number in {line!r}") from error
    if not math.isfinite(value):
        raise MeasurementError(f"not a finite number in {line!r}")
    return value


def read_log(text):
    """The isolation at each code and the bare core's, from the 'cn_iso CODE DB' and 'cn_bare DB' lines."""
    table, bare = {}, None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("cn_iso", "cn_bare"):
            continue
        if fields[0] == "cn_bare":
            if len(fields) != 2 or bare is not None:
                raise MeasurementError(f"unreadable or repeated {line!r}")
            bare = number(fields[1], line)
            continue
        if len(fields) != 3 or not fields[1].isdigit():
            raise MeasurementError(f"unreadable {line!r}")
        code = int(fields[1])
        if code in table:
            raise MeasurementError(f"code {code} printed twice")
        table[code] = number(fields[2], line)
    if bare is None:
        raise MeasurementError("the bare core's isolation is missing")
    return table, bare


# DECK

def code_levels(code, vdd):
    """Each bank bit's source level for a code, cn0 first."""
    if not 0 <= code < CODES:
        raise MeasurementError(f"code {code} lies outside 0 to {CODES - 1}")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(BITS)]


def control(vdd):
    # Only the bit sources change between codes, so every code is one operating point and one AC point
    # on the same circuit and sample.
    lines = [".control", "set num_threads=1"]
    for code in range(CODES):
        lines += [f"alter vcn{bit} dc = {level:g}" for bit, level in enumerate(code_levels(code, vdd))]
        lines += [
            "ac lin 1 2.45g 2.45g",
            "let with_db = real(db((v(xdut.dp)-v(xdut.dn))/(v(xdut.gp)-v(xdut.gn))))",
            f'echo "cn_iso {code} $&with_db"',
        ]
    return "\n".join(lines + [".endc"])


BARE_CONTROL = """.control
set num_threads=1
ac lin 1 2.45g 2.45g
let bare_db = real(db((v(xref.dp)-v(xref.dn))/(v(xref.gp)-v(xref.gn))))
echo "cn_bare $&bare_db"
.endc"""


def deck_text(header, netlist, template, control_lines, top=TOP):
    includes = [header, netlist, PACKAGE, top, REFERENCE]
    lines = ["cn_cal: drain-to-gate isolation at every bank code"]
    lines += [f'.include "{path}"' for path in includes]
    return "\n".join(lines) + "\n\n" + template.read_text() + "\n" + control_lines + "\n.end\n"


# RUNNING

def run_ngspice(deck, folder):
    """Run one deck in batch mode; any error, failure or warning in its log fails the run."""
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{deck.name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if TROUBLE.search(line):
            raise MeasurementError(f"{deck.name}: {line.strip()}")
    return log


def bench(setting, top=TOP):
    """The bare core once, then the banked core at every code.

    The two circuits run apart: in one deck, each code's operating point took four times as long.
    """
    folder = setting["folder"]
    if (folder / ".spiceinit").exists():
        raise MeasurementError(f"{folder / '.spiceinit'} would replace the run's own ngspice settings")
    log = ""
    for name, template, control_lines in (("cn_cal_bare", BARE, BARE_CONTROL), ("cn_cal", BANKED, control(setting["vdd"]))):
        deck = folder / f"{name}.spice"
        deck.write_text(deck_text(setting["header"], setting["netlist"], template, control_lines, top))
        log += run_ngspice(deck, folder)
    return figures(*read_log(log))


def main(argv):
    """python3 -m meas.cn_cal: run from the project root by signoff, in $SIGNOFF_DIR."""
    try:
        result = bench(environment())
    except (MeasurementError, OSError) as error:
        print(f"cn_cal: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
