"""Write gm-length variants of the pair and its bias replica for the DR2 noise comparison.

Generated into build/dr2 (never committed): for each gate length, alrmix_core with the 3 um finger count
that carries 0.7 mA at gm/ID 13, Cn scaled with the pair's width, the bias replica at the same
length and current density, and a configuration that runs the project's benches on them.
"""

import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "dr2"

# fingers of 3 um for 0.7 mA at gm/ID 13 at tt (benches/gm_sweep.spice, make dr2)
FINGERS = {"0.3": 32, "0.4": 44, "0.5": 55}
UNIT_UA = 2.0                   # DAC unit source at tt


def gm_variant(text, length, fingers):
    lines = []
    for line in text.splitlines():
        match = re.match(r"XM([12])_(\d+) (\S+) (\S+) ", line)
        if match:
            if match.group(2) == "1":
                side, drain, gate = match.groups()[0], match.group(3), match.group(4)
                for finger in range(1, fingers + 1):
                    lines.append(f"XM{side}_{finger} {drain} {gate} vss vss sky130_fd_pr__nfet_01v8 "
                                 f"w=3 l={length} ad=0.87 as=0.87 pd=6.58 ps=6.58")
            continue
        if line.startswith("XCn"):
            side = 3.25 * math.sqrt(fingers / 32.0)
            line = re.sub(r"w=\S+ l=\S+", f"w={side:.2f} l={side:.2f}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def bias_variant(text, length, fingers):
    """The gm replica at the variant's length and at one gm finger's current, feed and cascode scaled."""
    replica = len(re.findall(r"^XMR\S* ", text, re.M))
    feeds = len(re.findall(r"^XMP3_\d+ ", text, re.M))
    units = round(0.7e-3 / fingers * replica / (UNIT_UA * 1e-6))
    if replica == 0 or feeds == 0:
        raise SystemExit(f"bias replica: {replica} fingers and {feeds} feed units")
    lines = []
    for line in text.splitlines():
        match = re.match(r"XMP3_(\d+) ", line)
        if match and int(match.group(1)) > units:
            continue
        if match and int(match.group(1)) == feeds:
            unit = line.split(" ;")[0]
            lines.extend(unit.replace(f"XMP3_{feeds} ", f"XMP3_{extra} ") for extra in range(feeds + 1, units + 1))
        if line.startswith("XMR"):
            line = re.sub(r" w=\S+ l=\S+ ad=\S+ as=\S+ pd=\S+ ps=\S+",
                          f" w=3 l={length} ad=0.87 as=0.87 pd=6.58 ps=6.58", line)
        if line.startswith("XMC "):
            width = float(re.search(r" w=(\S+)", line).group(1)) * units / feeds
            line = re.sub(r" w=\S+", f" w={width:.2f}", line, count=1)
            line = re.sub(r" ad=\S+ as=\S+ pd=\S+ ps=\S+",
                          f" ad={width * 0.29:.4f} as={width * 0.29:.4f}"
                          f" pd={2 * (width + 0.29):.2f} ps={2 * (width + 0.29):.2f}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    gm = (ROOT / "ip" / "alrmix_core.spice").read_text()
    bias = (ROOT / "ip" / "alrmix_bias.spice").read_text()
    for length, fingers in FINGERS.items():
        tag = "l" + length.replace(".", "p")
        (OUT / f"alrmix_core_{tag}.spice").write_text(gm_variant(gm, length, fingers))
        (OUT / f"alrmix_bias_{tag}.spice").write_text(bias_variant(bias, length, fingers))
        (OUT / f"{tag}.toml").write_text(f'''include = "signoff/alrmix.limits.toml"
name = "dr2_{tag}"
[library]
cells = ["alrmix_core", "alrmix_rfcouple", "alrmix_locouple", "alrmix_bias", "alrmix_dac", "alrmix_comp"]
schematic = "ip/{{cell}}.spice"
bench = "noise"
reason = "a gm-length variant for the DR2 comparison"
[[cell]]
name = "alrmix_core"
schematic = "build/dr2/alrmix_core_{tag}.spice"
[[cell]]
name = "alrmix_bias"
schematic = "build/dr2/alrmix_bias_{tag}.spice"
[[bench]]
name = "noise"
deck = "benches/noise.spice"
post = "python3 -m meas.noise"
''')
        print(f"{tag}: {fingers} fingers a side")
    return 0


if __name__ == "__main__":
    sys.exit(main())
