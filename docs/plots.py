"""Datasheet curves from the records in runs/: python3 docs/plots.py RUNS_FOLDER OUT_FOLDER."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

GENERATOR = {"Software": "docs/plots.py (make plots)"}
SIZE = (5.0, 3.2)


def read_table(path):
    """Columns of a whitespace table: '#' lines skipped, the first other line names the columns."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows under the header")
    header, rows = lines[0], lines[1:]
    columns = {name: [] for name in header}
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"{path}: row {' '.join(row)!r} does not match the header")
        for name, value in zip(header, row):
            columns[name].append(value)
    return columns


def numbers(values):
    return [float(value) for value in values]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100, metadata=GENERATOR)
    plt.close(figure)


def compression(runs, out):
    table = read_table(runs / "compression.txt")
    power, gain = numbers(table["rf_dbm"]), numbers(table["gain_db"])
    small = gain[power.index(min(power))]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(power, gain, "o-", label="transistors, extracted core")
    axes.axhline(small - 1, color="grey", linestyle=":", label="1 dB below small signal")
    axes.set_xlabel("RF power available from the source (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Gain against RF power, tt, 2.45 GHz to 10 MHz")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "gain_compression.png")


def noise(runs, out):
    table = read_table(runs / "nf-spectrum.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(numbers(table["if_mhz"]), numbers(table["nf_ssb_db"]))
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("SSB noise figure, estimate (dB)")
    axes.set_title("Noise-figure estimate (.noise, quad held), tt")
    axes.grid(True, alpha=0.3)
    save(figure, out / "nf_spectrum.png")


def offsets(runs, out):
    table = read_table(runs / "offsets.txt")
    corners = list(dict.fromkeys(table["corner"]))
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(corners):
        rows = [i for i, name in enumerate(table["corner"]) if name == corner]
        before = [float(table["untrimmed_mv"][i]) for i in rows]
        after = [float(table["residual_mv"][i]) for i in rows]
        axes.scatter([index - 0.15] * len(before), before, s=12, color="tab:red", label="before trim" if index == 0 else None)
        axes.scatter([index + 0.15] * len(after), after, s=12, color="tab:blue", label="after trim" if index == 0 else None)
    axes.axhline(15, color="grey", linestyle=":", label="limit, 15 mV")
    axes.set_xticks(range(len(corners)), corners)
    axes.set_ylabel("|IF offset| (mV)")
    axes.set_yscale("log")
    axes.set_title(f"IF offset over {len(table['corner']) // max(len(corners), 1)} seeds a corner, model")
    axes.grid(True, alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, out / "offset_trim.png")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 docs/plots.py RUNS_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    runs, out = Path(argv[1]), Path(argv[2])
    for plot in (compression, noise, offsets):
        plot(runs, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
