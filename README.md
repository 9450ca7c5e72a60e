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

The table below is from the first cut (schematics, before the core was drawn and the signal path and
comparator were resized). It has not been rerun on the present circuits: see doc/design_review.rst and
notes/ for the figures of the present design, each with its run.

Figures from run A unless named: A is `signoff run signoff/alrmix.toml` in .ci/run on a clean clone of
commit 1f4e502 (2026-12-23, every corner, 10 fixed mismatch seeds a corner where the row has samples;
repeated on cb5333a, whose circuits differ only in a comment, with every figure the same); B
is `make powerup-corners` (runs/powerup-corners.txt, same circuits); C is notes/gm-length.md (`make dr2`).
Every figure is from the schematics: nothing is laid out yet. The noise figure is an estimate.

| row | limit | result | worst at | run |
|---|---|---|---|---|
| gain_tt: conversion gain at tt | >= 5 dB | 12.80 dB | tt | A |
| gain: conversion gain, every corner | >= 5 dB | 10.69 to 12.80 dB | ss_hot | A |
| power_tt: supply power while converting | <= 5 mW | 2.96 mW | tt | A |
| isolation: neutralization's isolation gain | >= 10 dB | 60.95 dB | tt | A |
| nf: SSB noise-figure estimate, every corner | <= 20 dB | 17.85 to 20.35 dB, **missed** | ss_hot | A (pending) |
| nf_tt_stretch | <= 16 dB (stretch) | 18.17 dB, missed | tt | A |
| offset_trimmed: offset after the search | <= 15 mV | 9.39 mV worst of 40 seeds | ss_cold seed 9 | A |
| trim_cycles | <= 16 cycles | 8 cycles, every seed | all | A |
| trim_range: codes to spare | >= 1 code | 11 codes | ss_cold seed 9 | A |
| offset_untrimmed (reported) | none | 0.0016 to 6.75 mV | tt seed 2 | A |
| bias_startup: reference after a ramp over its operating point | 0.95 to 1.05 | 0.9989 to 1.0001 | ss_cold, 100 ns ramp | A |
| bias_alive: reference current after a ramp | >= 1 uA | 8.67 uA | ss_cold, 100 ns ramp | A |
| comp_decide: comparator decision, both ends of the IF window | <= 10 ns | 1.95 ns | ss_cold, 0.75 V | A |
| comp_errors: wrong decisions for +-1 mV | 0 | 0 | all | A |
| powerup_gates: gm gates' error when pre falls | <= 5 mV | 0.49 mV (tt); 2.41, 3.00, 0.09 mV (ss_cold, ss_hot, ff_hot) | ss_hot | A; B |
| powerup_residual: offset after power-up and the search | <= 15 mV | 1.57 mV (tt); 1.09 to 1.90 mV (other corners) | ff_hot | A; B |
| model, logic and flow rows | see the specification | not built yet | | signoff/pending |

The trimmed offset is mostly the comparator's own offset: the search ends at the comparator's trip point, and
at ss_cold seed 9 that lies 9.4 mV from zero, above the 1.2 mV sigma the plan budgets for the comparator.
The DAC LSB, read off the trim runs from the step of 16 codes, is 2.5 mV at tt, 1.6 mV at ss_cold and
3.3 mV at ff_hot (run A, seed 1).

## Commands

`make` runs the conversion bench at tt and prints its figures. `make test` is what CI runs (.ci/run): it
installs what the project uses (apt packages as root, a Python venv under build/), builds the search for
d_cosim, runs `signoff run signoff/alrmix.toml`, runs pytest and prints signoff/pending with the
configuration's wall time. `make dr2` and `make powerup-corners` are the recorded runs outside CI.

The sign-off tool `signoff` is installed on the machine and is needed by the project. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list in signoff/pending, which CI prints.
