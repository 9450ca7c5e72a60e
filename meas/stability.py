"""Loop gain and phase margin of the bias generator's feedback loops, each broken at its operating point."""

import os
import sys

import numpy as np

from meas.model import SPICEINIT, compose, parse_figures, run_deck
from meas.tone import MeasurementError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "stability.spice")
SCHEMATIC = os.path.join(ROOT, "ip", "alrmix_bias.spice")
CELL = "alrmix_bias"
LEAST_POINTS = 20
LEAST_CURRENT_UA = 1.0          # an operating point below this is the zero-current state


class Break:
    """A loop cut at the gate of every device of one kind: model and drain, gate, source and body nets."""

    def __init__(self, name, model, drain, gate, source, body):
        self.name = name
        self.model = model
        self.nets = (drain, gate, source, body)

    def matches(self, words):
        return len(words) >= 6 and words[5] == self.model and tuple(words[1:5]) == self.nets


# LOOPS
# The names are those of the deck's loop list; the driver side keeps the net, the gates move to NAME_b.
LOOPS = (
    Break("threshold", "sky130_fd_pr__nfet_01v8_lvt", "vbt", "vty", "vtx", "vss"),
    Break("core", "sky130_fd_pr__nfet_01v8", "vbp", "ng", "ns", "vss"),
    Break("gm_replica", "sky130_fd_pr__nfet_01v8", "nrd", "vbg", "vss", "vss"),
    Break("switch_replica", "sky130_fd_pr__nfet_01v8", "vlo", "vlo", "nsw", "vss"),
    Break("core_startup", "sky130_fd_pr__nfet_01v8", "vbp", "sx", "vss", "vss"),
    Break("loop_startup", "sky130_fd_pr__nfet_01v8", "vbt", "sy", "vss", "vss"),
)


# NETLIST

def subckt_lines(text, cell=CELL):
    """The index range of a subcircuit's body in a netlist's lines, continuation lines joined first."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            end = index
            break
    if start is None or end is None:
        raise MeasurementError(f"no complete subcircuit {cell} in the netlist")
    return lines, start, end


def count_devices(text, loop):
    lines, start, end = subckt_lines(text)
    return sum(loop.matches(line.split()) for line in lines[start + 1:end])


def insert_breaks(text, loops, schematic):
    """The netlist with each loop cut at its devices' gates.

    Each loop gets a zero-volt source from NAME_a (the driver side, joined to the net through another
    zero-volt source) to NAME_b (the gates), and a current source into NAME_a, both with no AC until the
    deck alters them. Every loop must cut as many devices as the schematic has of that kind.
    """
    lines, start, end = subckt_lines(text)
    body = []
    for loop in loops:
        expected = count_devices(schematic, loop)
        found = 0
        for index in range(start + 1, end):
            words = lines[index].split()
            if loop.matches(words):
                words[2] = f"{loop.name}_b"
                lines[index] = " ".join(words)
                found += 1
        if expected == 0 or found != expected:
            raise MeasurementError(f"loop {loop.name}: {found} devices in the netlist, {expected} in the schematic")
        gate = loop.nets[1]
        body += [
            f"vprobe_{loop.name} {gate} {loop.name}_a dc 0",
            f"vbreak_{loop.name} {loop.name}_a {loop.name}_b dc 0 ac 0",
            f"ibreak_{loop.name} vss {loop.name}_a dc 0 ac 0",
        ]
    return "\n".join(lines[:end] + body + lines[end:]) + "\n"


# LOOP GAIN

def read_run(path):
    """Frequency and the complex v(NAME_a), v(NAME_b) and i(vbreak_NAME) of one AC run's wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if data.shape[0] < LEAST_POINTS or data.shape[1] != 9:
        raise MeasurementError(f"{path}: expected 9 columns of at least {LEAST_POINTS} points, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not a number")
    frequency = data[:, 0]
    if not (np.array_equal(data[:, 3], frequency) and np.array_equal(data[:, 6], frequency)):
        raise MeasurementError(f"{path}: the vectors do not share one frequency axis")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the frequencies do not rise")
    driver, load, current = (data[:, column] + 1j * data[:, column + 1] for column in (1, 4, 7))
    return frequency, driver, load, current


def loop_gain(voltage_run, current_run):
    """Loop gain T from the two injections, with 1 V and 1 A of AC (negative feedback: T > 0 at DC).

    Middlebrook's Tv = -v_a/v_b from the voltage injection and Ti = (1 - i_w)/i_w from the current
    injection, i_w being the current from the driver side into the gates, combine to
    T = (Tv Ti - 1)/(Tv + Ti + 2), written here without the divisions by v_b and i_w.
    """
    driver, load = voltage_run
    wire = current_run
    numerator = -driver * (1 - wire) - wire * load
    denominator = load * (1 + wire) - driver * wire
    if np.any(denominator == 0):
        raise MeasurementError("the loop gain is undefined at some frequency")
    return numerator / denominator


def margin(frequency, gain):
    """Phase margin in degrees, unity-gain frequency and peak gain of a loop gain against frequency.

    The phase is unwrapped from the lowest frequency, where it is taken within +-180 degrees, and the
    margin at a crossing of unity is 180 less the magnitude of that phase. The smallest margin over all
    crossings is returned with its frequency. A loop whose gain stays below 1 has 180 degrees and no
    unity-gain frequency; one still at or above 1 at the highest frequency cannot be judged. Positive
    feedback of more than unity at the lowest frequency (real part below -1) has a closed-loop pole in
    the right half-plane whatever the phase does later, so its margin is 0.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise MeasurementError("frequency and loop gain must be equal arrays of two points or more")
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise MeasurementError("the loop gain is zero or not a number")
    peak = float(magnitude.max())
    if magnitude[-1] >= 1:
        raise MeasurementError(f"the loop gain is {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz: the sweep ends above unity")
    if peak < 1:
        return 180.0, None, peak
    if gain[0].real < -1:
        return 0.0, None, peak
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_magnitude = np.log(magnitude)
    log_frequency = np.log(frequency)
    worst = None
    for index in np.nonzero((magnitude[:-1] >= 1) != (magnitude[1:] >= 1))[0]:
        share = -log_magnitude[index] / (log_magnitude[index + 1] - log_magnitude[index])
        at = np.exp(log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        pm = 180.0 - abs(angle)
        if worst is None or pm < worst[0]:
            worst = (pm, float(at))
    return float(worst[0]), worst[1], peak


def figures(folder, loops, op_figures):
    """Each loop's margin, unity-gain frequency, gain at the lowest frequency and peak gain, and the least margin."""
    values = {}
    for name in ("op_iref_ua", "op_loop_ua"):
        if op_figures[name] < LEAST_CURRENT_UA:
            raise MeasurementError(f"{name} = {op_figures[name]:.4g}: the operating point is not the on state")
    least = None
    for loop in loops:
        frequency, driver, load, _ = read_run(os.path.join(folder, f"loop_{loop.name}_v.txt"))
        frequency_i, _, _, wire = read_run(os.path.join(folder, f"loop_{loop.name}_i.txt"))
        if not np.array_equal(frequency, frequency_i):
            raise MeasurementError(f"loop {loop.name}: the two runs have different frequencies")
        gain = loop_gain((driver, load), wire)
        pm, unity, peak = margin(frequency, gain)
        values[f"{loop.name}_pm_deg"] = pm
        if unity is not None:
            values[f"{loop.name}_ugf_mhz"] = unity / 1e6
        values[f"{loop.name}_dc_gain"] = float(gain[0].real)
        values[f"{loop.name}_peak_gain"] = peak
        least = pm if least is None else min(least, pm)
    if least is None:
        raise MeasurementError("no loop to judge")
    return {"phase_margin_deg": least, **values}


# RUN

def main(argv):
    """python3 -m meas.stability: run by signoff from the project root, in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not folder or not header or not netlist:
            raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        folder = os.path.abspath(folder)
        with open(netlist) as handle:
            text = handle.read()
        with open(SCHEMATIC) as handle:
            schematic = handle.read()
        broken = os.path.join(folder, "broken.spice")
        with open(broken, "w") as handle:
            handle.write(insert_breaks(text, LOOPS, schematic))
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(SPICEINIT) + "\n")
        with open(DECK) as handle:
            source = handle.read()
        output = run_deck(folder, "stability", compose(source, header, broken, {CELL}))
        op_figures = parse_figures(output, ["op_iref_ua", "op_loop_ua", "op_sx_v", "op_sy_v"])
        values = {**op_figures, **figures(folder, LOOPS, op_figures)}
    except (MeasurementError, OSError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
