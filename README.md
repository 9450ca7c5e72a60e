# Alrmix

Alrmix is a 2.45 GHz double-balanced active down-conversion mixer IP on SKY130 (sky130A, 1.8 V devices)
for the receiver of an industrial sensor node. It runs from one 1.62 to 1.98 V supply over -40 to 105 C,
converts a 2.45 GHz RF input with a 2.44 GHz LO to a 10 MHz IF, and trims its own IF offset at start-up.

The transconductor is a grounded-source nfet_01v8 pair with cross-coupled neutralizing capacitors: a
cap_mim_m3_1 from each gm gate to the opposite drain cancels the differential gate-drain feedthrough, so
little LO leaks back towards the antenna. A switching quad with res_high_po loads follows, biased by a
constant-gm replica generator. A 6-bit PMOS current-steering DAC, a StrongARM comparator and a
SystemVerilog successive-approximation search null the IF offset after reset.

## Block diagram

```
            vdd --RL--+------------ ifp --+-- 1 pF --+    comparator --- cmp ---> search (SV)
            vdd --RL--+--+--------- ifn --+          |    (StrongARM,          |  clk 20 MHz, rst_n
                      |  |  DAC: 63 Iu steered by d[5:0] ---+   clk, cal)        |
  lop --Cl--+      +--+--+--+                       d[5:0] <--------------------+ cal, pre, done
  lon --Cl--+--Rl--+  quad  |  sources on the gm drains dp, dn
            |      +--+--+--+
  rfp --Cc--+-gp--+  dp|  |dn          Cn: gp -> dn and gn -> dp
  rfn --Cc--+-gn--+- M1 (gp, dp)  M2 (gn, dn), sources at vss
            Rb    | (a switch across each Rb closes while pre is high)
  bias: constant-gm core (res_high_po Rs) and start-up -> vbg (Rb), vlo (Rl), vbp (DAC)

  alrmix_core (the drawn leaf): RL, the quad, M1 and M2, Cn
  alrmix_couple (schematic): Cc, Rb and its bypass switch, Cl, Rl
```

| cell | file | ports |
|---|---|---|
| alrmix | ip/alrmix.spice | vdd vss rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp |
| alrmix_core | ip/alrmix_core.spice | gp gn glp gln ifp ifn dp dn vdd vss (gm pair, Cn, quad and loads: the drawn core) |
| alrmix_core_bare | ip/alrmix_core_bare.spice | as alrmix_core (no Cn: the isolation reference) |
| alrmix_couple | ip/alrmix_couple.spice | rfp rfn lop lon vbg vlo pre gp gn glp gln vss (Cc, Rb and its bypass, Cl, Rl) |
| alrmix_bias | ip/alrmix_bias.spice | vdd vss vbg vlo vbp |
| alrmix_dac | ip/alrmix_dac.spice | vdd vss vbp d0 d1 d2 d3 d4 d5 cal ifp ifn |
| alrmix_comp | ip/alrmix_comp.spice | vdd vss inp inn clk cal out |
| alrmix_sar | rtl/alrmix_sar.sv | clk rst_n cmp -> d[5:0] cal pre done |

Code k steers k·Iu into ifp and (63 - k)·Iu into ifn, d5 being the MSB. cmp = 1 means ifp was above ifn.
The search updates d on the rising clock edge, the comparator decides while clk is low, and the search
samples it at the next rising edge. rst_n is asserted asynchronously and released through two flops.
pre is high during reset and closes the Rb bypass switches. cal is high from the release until the last
decision, and turns on a half-LSB cell into ifn. After reset the search ends within 8 clock cycles.

The minimum reset time after vdd is valid is 1 us. A shorter reset lets the search run before the gm
gates and the quad bias have settled, and the code it finds is then wrong.

## Results

Run A is `.ci/run` on a clean clone of commit 8f06634 with an empty HOME (2026-12-23; later commits change
only documents and a comment in benches/powerup.spice): `signoff run` on signoff/alrmix.toml and
signoff/alrmix_core.toml at every corner, with 10 fixed mismatch seeds a corner on the trim rows and 30 on
comp_offset. The core (alrmix_core: the gm pair, Cn, the quad and the loads) is drawn,
and every bench that holds it simulates its capacitance-only extraction. The coupling networks, the bias,
the DAC and the comparator are schematics. The column "core" says which netlist of the core a figure comes
from, and "-" marks a bench without the core. The noise figure is an estimate from .noise with the quad
held in each state.

| row | limit | result | worst at | core | run |
|---|---|---|---|---|---|
| gain_tt: conversion gain at tt | >= 5 dB | 10.54 dB | tt | extracted | A |
| gain: conversion gain, every corner | >= 5 dB | 9.33 to 10.73 dB | ss_cold | extracted | A |
| gain_tt_stretch (stretch) | >= 8 dB | 10.54 dB | tt | extracted | A |
| power_tt: supply power while converting | <= 5 mW | 2.94 mW | tt | extracted | A |
| isolation: neutralization's isolation gain | >= 10 dB | 69.3 dB | tt | extracted | A |
| core_isolation (alrmix_core.toml) | >= 10 dB | 69.3 dB | tt | extracted | A |
| nf: SSB noise-figure estimate, every corner | <= 20 dB | 17.79 to 18.94 dB | ss_hot | extracted | A |
| nf_tt_stretch (stretch) | <= 16 dB | 17.81 dB, missed | tt | extracted | A |
| offset_trimmed: offset after the search | <= 15 mV | 3.60 mV worst of 40 seeds | ss_hot sample 4 | extracted | A |
| trim_cycles | <= 16 cycles | 8 cycles, every seed | all | extracted | A |
| trim_range: codes to spare | >= 1 code | 28 codes | ss_cold sample 3 | extracted | A |
| offset_untrimmed (reported) | none | 0.16 to 12.26 mV | ss_hot sample 3 | extracted | A |
| bias_startup: reference after a ramp over its operating point | 0.95 to 1.05 | 0.9997 to 1.0008 | ss_cold, 100 ns ramp | - | A |
| bias_alive: reference current after a ramp | >= 1 uA | 8.68 uA | ss_cold, 1 ms ramp | - | A |
| bias_alive_held: reference current released from zero current | >= 1 uA | 8.98 uA | ss_cold | - | A |
| if_window_low: IF common mode while converting | >= 0.75 V | 1.08 V | ss_hot | extracted | A |
| if_window_high: supply less IF common mode | >= 0.25 V | 0.318 V | ss_cold | extracted | A |
| comp_decide: decision at 0.75 V and vdd - 0.25 V | <= 10 ns | 7.26 ns | ss_cold, 0.75 V | - | A |
| comp_errors: wrong decisions for +-1 mV | 0 | 0 | all | - | A |
| comp_idle: comparator current with cal low | <= 1 uA | 1.8 nA | ff_hot | - | A |
| comp_offset: comparator offset sigma, 30 samples | <= 1.5 mV | 0.89 to 1.29 mV | tt, vdd - 0.25 V | - | A |
| powerup_gates: gm gates' error when pre falls | <= 5 mV | 0.75 mV (tt); 3.58, 2.19, 0.30 mV (ss_cold, ss_hot, ff_hot) | ss_cold | extracted | A; B |
| powerup_residual: offset after power-up and the search | <= 15 mV | 1.65 mV (tt); 1.13, 1.96, 2.22 mV (ss_cold, ss_hot, ff_hot) | ff_hot | extracted | A; B |
| model, logic and flow rows | see the specification | not built yet | | | signoff/pending |

Run B is `make powerup-corners` on the circuits of 8f06634 (runs/powerup-corners.txt). The comparator's offset
is 0.89 mV (sigma) at the 0.75 V end of the IF window and 1.10 to 1.29 mV at the upper end. The DAC keeps at
least 28 codes in hand at every corner.

Figures outside CI, each from its own recorded run:

| figure | result | core | run |
|---|---|---|---|
| two-tone IIP3, -30 and -25 dBm a tone (aim -3 dBm, listed in signoff/pending) | -3.67 dBm (tt), -3.65 dBm (ss_hot), -3.39 dBm (ff_hot) | schematic with wire estimates | `make iip3` on commit fe3fcb1, before the core was drawn, runs/iip3.txt |
| LO reaching the RF source, with and without Cn | -117.7 and -101.3 dBm (tt) | extracted and its extracted bare twin | `signoff sim signoff/alrmix.toml lo_leak --corner tt` on the circuits of 8f06634 |
| each block's shortest bench at six crossings | every row met; gain at least 9.48 dB; IF common mode 0.90 to 1.64 V | extracted | `make crossings` on the circuits of 8f06634, runs/crossings.txt |

CI's wall time in run A was 1999 s for signoff/alrmix.toml and 11 s for signoff/alrmix_core.toml. The powerup run
started last, after the comparator's offset runs, and ran alone for its last 11 minutes.

## Commands

`make` runs the conversion bench at tt and prints its figures. `make test` is what CI runs (.ci/run): it
installs what the project uses (apt packages as root, a Python venv under build/), builds the search for
d_cosim, draws the core and its bare twin (`make layout`), runs `signoff run` on both configurations with
each one's wall time, runs pytest and prints signoff/pending. The recorded runs outside CI are `make iip3`,
`make powerup-corners`, `make crossings` and `make dr2`; `make layout-png` renders docs/alrmix_core.png.

The sign-off tool `signoff` is installed on the machine and is needed by the project. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list in signoff/pending, which CI prints.
