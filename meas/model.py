"""Verilog-A model parameters fitted from block runs at one corner, and the model's figures beside the transistors'."""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from meas import conv, iip3
from meas.tone import MeasurementError, read_columns
from meas.tone import tone_amplitude as tone

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
OSDI = os.path.join(ROOT, "build", "model", "alrmix.osdi")
SPICEINIT = (
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
)
PACKAGE_OHM = 50.0              # each side of the LO source
PAD_F = 75e-15
LO_EMF = 0.894                  # peak differential, 0 dBm available
LO_HZ = 2.44e9
RF_HZ = 2.45e9
STEER_OFFSET = 0.02             # differential gate step in the steering sweep, V
CONV_WINDOW = (20e-9, 120e-9)   # both conversion runs, transistors and model
TWO_TONE_HZ = (2.450e9, 2.455e9)
TWO_TONE_IF_HZ = (10e6, 15e6)
TWO_TONE_IM3_HZ = (5e6, 20e6)
TWO_TONE_WINDOW = (20e-9, 220e-9)
SWITCHING_RF = 0.01             # differential gate amplitude of the switching run, V
SWITCHING_WINDOW = (20e-9, 120e-9)
FAILURES = re.compile(r"^(error|fatal)|\berror\b|simulation\(s\) aborted|timestep too small|no such vector"
                      r"|singular matrix|transient op", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)


# RUNNING

def compose(source, header, netlist, cells):
    """A deck for the run folder: the title, the corner's header and netlist, includes made absolute.

    The deck's own includes of the listed cells are dropped, since the netlist holds those cells.
    """
    lines = source.splitlines()
    if not lines or lines[0].startswith((".", "*")) or not lines[0].strip():
        raise MeasurementError("a deck must begin with a title line")
    body = [lines[0]]
    if header:
        body.append(f'.include "{header}"')
    if netlist:
        body.append(f'.include "{netlist}"')
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = words[1].strip('"')
            cell = os.path.splitext(os.path.basename(name))[0]
            if netlist and name.startswith("ip/") and cell in cells:
                continue
            if not os.path.isabs(name) and os.path.exists(os.path.join(ROOT, name)):
                line = f'.include "{os.path.join(ROOT, name)}"'
        body.append(line)
    return "\n".join(body) + "\n"


def netlist_cells(path):
    with open(path) as handle:
        return set(re.findall(r"^\.subckt\s+(\S+)", handle.read(), re.IGNORECASE | re.MULTILINE))


def run_deck(folder, name, text, timeout=900):
    """Write a deck into the run folder, run ngspice there and return its output."""
    deck = os.path.join(folder, f"{name}.spice")
    with open(deck, "w") as handle:
        handle.write(text)
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"{name}: ngspice did not run: {error}") from error
    output = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(output)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice exited with {result.returncode}")
    failure = FAILURES.search(output)
    if failure:
        raise MeasurementError(f"{name}: ngspice reported '{failure.group(0)}' (see {name}.log)")
    print(f"{name}_s = {time.monotonic() - start:.1f}")
    return output


def parse_figures(text, names):
    """The named 'name = number' lines of a run's output; every name must be there once, as a number."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise MeasurementError(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise MeasurementError(f"{name} = {value} is not a number") from error
    values = {}
    for name in names:
        if name not in found:
            raise MeasurementError(f"{name} is missing from the run's output")
        if not math.isfinite(found[name]):
            raise MeasurementError(f"{name} is not finite")
        values[name] = found[name]
    return values


# NETWORKS

def fit_network(frequency, admittance, ratio):
    """Series loss, coupling capacitor and gate shunt of one side from its pad admittance and divider.

    The model's network is rin, then cc to the gate, then cin to vss. The pad impedance gives rin and
    the series capacitance cc cin / (cc + cin), and the gate over pad ratio gives cc / (cc + cin).
    """
    if admittance == 0:
        raise MeasurementError("the pad draws no current")
    impedance = 1.0 / admittance
    omega = 2.0 * math.pi * frequency
    if impedance.imag >= 0:
        raise MeasurementError("the pad impedance is not capacitive")
    series_f = -1.0 / (omega * impedance.imag)
    divider = abs(ratio)
    if not 0.05 < divider < 0.999:
        raise MeasurementError(f"gate over pad is {divider:.4f}: no capacitive divider")
    return max(impedance.real, 1e-3), series_f / (1.0 - divider), series_f / divider


def fit_loads(z_low, z_high, f_low, f_high):
    """Each load and the IP's own IF capacitance from the differential IF impedance at two frequencies.

    A differential current of 1 A (0.5 A into each pin) gives ifp - ifn equal to one side's impedance.
    """
    if z_low == 0 or z_high == 0:
        raise MeasurementError("the IF impedance is zero")
    load_ohm = 1.0 / (1.0 / z_low).real
    capacitance = (1.0 / z_high).imag / (2.0 * math.pi * f_high)
    if not 10.0 < load_ohm < 1e5 or capacitance < 0:
        raise MeasurementError(f"IF load {load_ohm:.1f} ohm, {capacitance:.3g} F: not a load")
    return load_ohm, capacitance


def lo_gate_amplitude(coupling_f, shunt_f, frequency=LO_HZ, emf=LO_EMF):
    """Peak differential LO at the switch gates behind the bench's LO source (50 ohm and a pad a side)."""
    omega = 2.0 * math.pi * frequency
    series = coupling_f * shunt_f / (coupling_f + shunt_f)
    pad_admittance = 1j * omega * (series + PAD_F)
    pad = (emf / 2.0) / (1.0 + PACKAGE_OHM * pad_admittance)
    return float(2.0 * abs(pad) * coupling_f / (coupling_f + shunt_f))


# TRANSCONDUCTOR AND DRAIN NODE

def fit_drain(gm_low, gm_high, drain_impedance, frequency=RF_HZ):
    """Switch conductance and drain capacitance of one side.

    The drain impedance at a low frequency gives gsw. The fall of the held-state transconductance
    from 10 MHz to the RF is laid on cd: gsw / |gsw + j w cd| = |gm(RF) / gm(10 MHz)|.
    """
    if drain_impedance == 0 or gm_low == 0:
        raise MeasurementError("the drain node or the pair gives no response")
    conductance = (1.0 / drain_impedance).real
    if conductance <= 0:
        raise MeasurementError("the drain node has no conductance into the switches")
    fall = abs(gm_high / gm_low)
    if fall >= 1.0:
        return conductance, 0.0
    return conductance, conductance * math.sqrt(1.0 / fall ** 2 - 1.0) / (2.0 * math.pi * frequency)


def steering_fundamental(x, steer, amplitude, points=2048):
    """First Fourier coefficient of a steering curve driven by a sine of the given peak."""
    if amplitude <= 0 or amplitude > max(abs(x[0]), abs(x[-1])):
        raise MeasurementError(f"an LO of {amplitude:.3f} V lies outside the steering sweep")
    theta = (np.arange(points) + 0.5) * 2.0 * math.pi / points
    return float(2.0 * np.mean(np.interp(amplitude * np.sin(theta), x, steer) * np.sin(theta)))


def fit_steering(x, current, amplitude):
    """vsw of tanh(x / vsw) that gives the fundamental of the measured steering at the LO's peak.

    The steered current is made odd in x and scaled to 1 at the LO's peak, where the held-state gm is
    taken, so the model's gm and steering meet there.
    """
    x = np.asarray(x, dtype=float)
    current = np.asarray(current, dtype=float)
    if x.size < 16 or np.any(np.diff(x) <= 0):
        raise MeasurementError("the steering sweep is too short or not rising")
    odd = (current - np.interp(-x, x, current)) / 2.0
    peak = float(np.interp(amplitude, x, odd))
    if peak == 0:
        raise MeasurementError("the quad steers no current")
    return tanh_width(steering_fundamental(x, odd / peak, amplitude), amplitude)


def tanh_width(target, amplitude):
    """vsw for which tanh(x / vsw), driven by a sine of the given peak, has the target fundamental."""
    if not 0.0 < target < 4.0 / math.pi:
        raise MeasurementError(f"a fundamental of {target:.3f}: no tanh gives it")

    def error(vsw):
        grid = np.linspace(-amplitude, amplitude, 401)
        return steering_fundamental(grid, np.tanh(grid / vsw), amplitude) - target

    # the fundamental falls as vsw grows
    low, high = 1e-4 * amplitude, 100.0 * amplitude
    if error(low) < 0 or error(high) > 0:
        raise MeasurementError("no vsw between its bounds gives the fundamental")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if error(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_running_drain(conversion, steering, conductance, frequency=RF_HZ):
    """Drain capacitance from the core's conversion with the LO running.

    conversion is the 10 MHz IF current over gm times the gate's RF amplitude, which the model gives as
    b1 / 2 gsw / |gsw + j w cd|, b1 being the fundamental of its steering. Charging the drains through
    each crossing costs more than the held drain node shows, and cd carries it.
    """
    if conversion <= 0 or steering <= 0:
        raise MeasurementError("the core converts nothing")
    fall = 2.0 * conversion / steering
    if fall > 1.02:
        raise MeasurementError(f"the core converts {fall:.3f} times what its steering allows")
    if fall >= 1.0:
        return 0.0
    return conductance * math.sqrt(1.0 / fall ** 2 - 1.0) / (2.0 * math.pi * frequency)


def fit_headroom(voltage, current, v_if):
    """Knee and softness of the delivered current against the IF voltage, scaled to its value at v_if."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.size < 16 or np.any(np.diff(voltage) <= 0):
        raise MeasurementError("the headroom sweep is too short or not rising")
    plateau = float(np.interp(v_if, voltage, current))
    if plateau <= 0:
        raise MeasurementError("the switch carries no current at the IF common mode")
    share = current / plateau
    below = np.nonzero((share[:-1] < 0.5) & (share[1:] >= 0.5))[0]
    if below.size == 0:
        raise MeasurementError("the delivered current never halves in the sweep")
    k = below[-1]
    knee = float(voltage[k] + (0.5 - share[k]) * (voltage[k + 1] - voltage[k]) / (share[k + 1] - share[k]))
    slope = float(np.interp(knee, voltage, np.gradient(share, voltage)))
    if slope <= 0:
        raise MeasurementError("the delivered current falls as the IF rises")
    return knee, 0.5 / slope


# THIRD-ORDER TERM

def fit_k3(gate, fundamental, im3):
    """k3 of i = gm (v - k3 v^3) from a two-tone run, each side of the IM3 pair taken; the larger is kept.

    gate: the two tones' peak differential gate voltages; fundamental: the IF tones beside each; im3: the
    lower and upper IM3 tones. For the lower side IM3 / fundamental = 3/4 k3 a1 a2 / (1 - k3 (3/4 a1^2 +
    3/2 a2^2)), and the upper side swaps a1 and a2.
    """
    if min(gate) <= 0 or min(fundamental) <= 0 or min(im3) <= 0:
        raise MeasurementError("a tone of the two-tone run is zero")
    values = []
    for side in range(2):
        own, other = gate[side], gate[1 - side]
        ratio = im3[side] / fundamental[side]
        values.append(ratio / (0.75 * own * other + ratio * (0.75 * own ** 2 + 1.5 * other ** 2)))
    return max(values)


def two_tone_figures(path):
    """Gate tones, IF tones and IM3 of the wide-spaced two-tone run."""
    record = read_columns(path, ["ifd", "gate"])
    start, stop = TWO_TONE_WINDOW
    gate = [iip3.tone_amplitude(record["time"], record["gate"], f, start, stop) for f in TWO_TONE_HZ]
    fundamental = [iip3.tone_amplitude(record["time"], record["ifd"], f, start, stop) for f in TWO_TONE_IF_HZ]
    im3 = [iip3.tone_amplitude(record["time"], record["ifd"], f, start, stop) for f in TWO_TONE_IM3_HZ]
    return gate, fundamental, im3


# MODEL CARD

def model_card(name, parameters):
    """The card of the RF runs. Its comparator decides over 1 V, not 20 uV: a sharp decision at every IF
    zero crossing cuts the time step in step with the signal, which alone put IM3 about 46 dB under the tones."""
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} alrmix {values} vres=1\n"


def headroom(voltage, knee, soft):
    return 0.5 * (1.0 + math.tanh((voltage - knee) / soft))


# BENCH

def spiceinit(folder):
    if not os.path.exists(OSDI):
        raise MeasurementError(f"{OSDI} is missing: run make build")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT + (f"osdi {OSDI}",)) + "\n")


def read_deck(name):
    with open(os.path.join(DECKS, name) if "/" not in name else os.path.join(ROOT, name)) as handle:
        return handle.read()


def fit(folder, header, netlist, cells):
    """Every RF parameter of the model from block runs at this corner."""
    # NETWORKS AT REST
    output = run_deck(folder, "network", compose(read_deck("network.spice"), header, netlist, cells))
    names = ["vdd_v", "ifp_v", "ifn_v", "vlo_v", "vbg_v", "drain_v", "zif_re_10m", "zif_im_10m",
             "zif_re_100m", "zif_im_100m", "irf_re", "irf_im", "grf_re", "grf_im",
             "ilo_re", "ilo_im", "glo_re", "glo_im"]
    rest = parse_figures(output, names)
    rin, cc, cin = fit_network(RF_HZ, complex(rest["irf_re"], rest["irf_im"]), complex(rest["grf_re"], rest["grf_im"]))
    _, clo, csw = fit_network(LO_HZ, complex(rest["ilo_re"], rest["ilo_im"]), complex(rest["glo_re"], rest["glo_im"]))
    rest_ohm, cif = fit_loads(complex(rest["zif_re_10m"], rest["zif_im_10m"]),
                              complex(rest["zif_re_100m"], rest["zif_im_100m"]), 10e6, 100e6)
    lo_peak = lo_gate_amplitude(clo, csw)
    v_if = (rest["ifp_v"] + rest["ifn_v"]) / 2.0

    # CORE HELD AND SWEPT
    with open(os.path.join(folder, "core_bias.spice"), "w") as handle:
        handle.write(f".param vif={v_if:.6g} vbg={rest['vbg_v']:.6g} vlo={rest['vlo_v']:.6g} "
                     f"alo={lo_peak / 2.0:.6g} dvg={STEER_OFFSET} vrf={SWITCHING_RF}\n")
    output = run_deck(folder, "core", compose(read_deck("core.spice"), header, netlist, cells))
    core = parse_figures(output, ["gm_re_10m", "gm_im_10m", "gm_re_rf", "gm_im_rf", "zd_re_10m", "zd_im_10m",
                                  "yif_re_10m", "yif_im_10m"])
    if core["yif_re_10m"] <= 0:
        raise MeasurementError("the held IF pins draw no current through their loads")
    rl = 1.0 / core["yif_re_10m"]
    gm_low = complex(core["gm_re_10m"], core["gm_im_10m"])
    gm_high = complex(core["gm_re_rf"], core["gm_im_rf"])
    gsw, cd_held = fit_drain(gm_low, gm_high, complex(core["zd_re_10m"], core["zd_im_10m"]))
    run_deck(folder, "steering", compose(read_deck("steering.spice"), header, netlist, cells))
    steer = np.loadtxt(os.path.join(folder, "steer.txt"), ndmin=2)
    vsw = fit_steering(steer[:, 0], steer[:, 1], lo_peak)

    # QUAD SWITCHING WITH THE LO RUNNING
    run_deck(folder, "switching", compose(read_deck("switching.spice"), header, netlist, cells))
    record = read_columns(os.path.join(folder, "switching.txt"), ["steered"])
    steered = tone(record["time"], record["steered"], 10e6, *SWITCHING_WINDOW)
    grid = np.linspace(-lo_peak, lo_peak, 401)
    steering = steering_fundamental(grid, np.tanh(grid / vsw), lo_peak)
    cd = fit_running_drain(steered / (abs(gm_low) * SWITCHING_RF), steering, gsw)
    run_deck(folder, "headroom", compose(read_deck("headroom.spice"), header, netlist, cells))
    knee = np.loadtxt(os.path.join(folder, "headroom.txt"), ndmin=2)
    delivered = (rest["vdd_v"] - knee[:, 0]) / rl - knee[:, 1]
    vknee, vsoft = fit_headroom(knee[:, 0], delivered, v_if)
    itail = 2.0 * (rest["vdd_v"] - v_if) / (rl * headroom(v_if, vknee, vsoft))
    if rest_ohm >= rl:
        raise MeasurementError(f"the IF at rest ({rest_ohm:.1f} ohm) is no lower than its load ({rl:.1f} ohm)")
    rq = 1.0 / (1.0 / rest_ohm - 1.0 / rl)

    parameters = {
        "rin": rin, "cc": cc, "cin": cin,
        "gm": abs(gm_low), "k3": 0.0, "itail": itail,
        "gsw": gsw, "cd": cd,
        "clo": clo, "csw": csw, "vsw": vsw,
        "rl": rl, "rq": rq, "cif": cif, "vknee": vknee, "vsoft": vsoft,
    }
    return parameters, {"if_cm_v": v_if, "lo_gate_v": lo_peak, "drain_v": rest["drain_v"], "cd_held_ff": cd_held * 1e15}


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    try:
        if not folder or not header or not netlist:
            raise MeasurementError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        folder = os.path.abspath(folder)
        cells = netlist_cells(netlist)
        spiceinit(folder)
        parameters, extra = fit(folder, header, netlist, cells)

        # TRANSISTORS: CONVERSION GAIN AND THE WIDE TWO-TONE
        run_deck(folder, "conv", compose(read_deck("conv.spice"), header, netlist, cells))
        transistor = conv.measure(os.path.join(folder, "conv.txt"), CONV_WINDOW)
        run_deck(folder, "two_tone", compose(read_deck("two_tone.spice"), header, netlist, cells))
        gate, fundamental, im3 = two_tone_figures(os.path.join(folder, "two_tone.txt"))
        parameters["k3"] = fit_k3(gate, fundamental, im3)

        # MODEL
        model_folder = os.path.join(folder, "model")
        os.makedirs(model_folder, exist_ok=True)
        spiceinit(model_folder)
        with open(os.path.join(model_folder, "model_card.spice"), "w") as handle:
            handle.write(model_card("alrmix_fit", parameters))
        run_deck(model_folder, "model_conv", compose(read_deck("model_conv.spice"), header, None, set()))
        model_gain = conv.measure(os.path.join(model_folder, "conv.txt"), CONV_WINDOW)["gain_db"]
        run_deck(model_folder, "model_iip3", compose(read_deck("model_iip3.spice"), header, None, set()))
        intercept = iip3.measure(model_folder)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "iip3_dbm": intercept["iip3_dbm"],
        "gain_db": model_gain,
        "gain_error_db": abs(model_gain - transistor["gain_db"]),
        "transistor_gain_db": transistor["gain_db"],
        "im3_slope": intercept["im3_slope"],
    }
    figures.update(extra)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for name, value in parameters.items():
        print(f"fit_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
