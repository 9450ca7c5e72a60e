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
| alrmix_sar | rtl/alrmix_sar.sv | clk rst_n cmp -> d[5:0] cal pre done (placed and routed on sky130hd by flow/flow.sh) |
| alrmix (model) | model/alrmix.va | as alrmix: Verilog-A through OpenVAF, its parameters fitted from block runs at each corner |

Code k steers k·Iu into ifp and (63 - k)·Iu into ifn, d5 being the MSB. cmp = 1 means ifp was above ifn.
The search updates d on the rising clock edge, the comparator decides while clk is low, and the search
samples it at the next rising edge. rst_n is asserted asynchronously and released through two flops.
pre is high during reset and closes the Rb bypass switches. cal is high from the release until the last
decision, and turns on a half-LSB cell into ifn. After reset the search ends within 8 clock cycles.

The minimum reset time after vdd is valid is 1 us. A shorter reset lets the search run before the gm
gates and the quad bias have settled, and the code it finds is then wrong.

## Results

The datasheet (docs/datasheet.md) gives every figure with its limit, worst corner, typical value and
source. Run D is `.ci/run` on a clean clone of commit b96c36e with an empty HOME (2026-12-23): `signoff
run` on both configurations at tt, ss_cold, ss_hot and ff_hot. "extracted" is the whole circuit with the
drawn core's capacitance-only extraction and the other blocks as schematics, "schematic" a bench without
the core, and "model" the Verilog-A model fitted at that corner. The noise figure is an estimate from
.noise with the quad held in each state.

| row | limit | result | worst at | source |
|---|---|---|---|---|
| gain_tt, gain: conversion gain | >= 5 dB | 10.54 dB at tt; 9.33 to 10.73 dB | ss_cold | extracted |
| gain_tt_stretch (stretch) | >= 8 dB | 10.54 dB | tt | extracted |
| power_tt | <= 5 mW | 2.94 mW | tt | extracted |
| isolation, core_isolation (alrmix_core.toml) | >= 10 dB | 69.3 dB | tt | extracted |
| nf: SSB noise-figure estimate | <= 20 dB | 17.79 to 18.94 dB | ss_hot | extracted |
| nf_tt_stretch (stretch) | <= 16 dB | 17.81 dB, missed | tt | extracted |
| offset_trimmed: after the search, 40 seeds | <= 15 mV | 3.60 mV | ss_hot sample 4 | extracted |
| trim_cycles | <= 16 cycles | 8 cycles, every seed | all | extracted |
| trim_range: codes to spare | >= 1 code | 28 codes | ss_cold sample 3 | extracted |
| offset_untrimmed (reported) | none | 0.16 to 12.26 mV | ss_hot sample 3 | extracted |
| bias_startup, bias_alive, bias_alive_held | 0.95 to 1.05; >= 1 uA | 0.9997 to 1.0008; 8.68 uA; 8.98 uA | ss_hot; ss_cold | schematic |
| iip3_model: two-tone IIP3 | >= -6 dBm | -4.45 to -5.00 dBm at tt, ss_hot, ff_hot; -8.91 dBm at ss_cold, missed and listed in signoff/pending | ss_cold | model |
| offset_trimmed_model: after the search, 80 seeds | <= 15 mV | 4.46 mV | ff_hot sample 16 | model |
| model_agreement: conversion gain, model against transistors | <= 1 dB | 0.01 to 0.56 dB | ss_cold | model and extracted |
| logic_bench, logic_reset | 0 | 0 failures in 12 cases; 0 unknown outputs in 40 cases | | d_cosim with the model; Icarus |
| flow_violations, flow_setup, flow_hold | 0; >= 0 ns | 0; 13.51 ns; 0.16 ns | | sky130hd, stock OpenROAD flow |
| project rows: IF window, comparator, power-up | see the datasheet | all met | | extracted and schematic |

Figures outside CI, each from its own recorded run on the circuits of b96c36e (the circuits are those of
8f06634):

| figure | result | source | run |
|---|---|---|---|
| two-tone IIP3 of the transistors, -30 and -25 dBm a tone (aim -3 dBm, listed in signoff/pending) | -4.87 dBm (tt), -4.83 dBm (ss_hot), -4.37 dBm (ff_hot); model -4.65, -5.00, -4.45 dBm | extracted; model | `make iip3`, runs/iip3.txt |
| power-up at ss_cold, ss_hot and ff_hot | gate error 3.58, 2.19, 0.30 mV; residual 1.13, 1.96, 2.22 mV | extracted | `make powerup-corners`, runs/powerup-corners.txt |
| LO reaching the RF source, with and without Cn | -117.7 and -101.3 dBm (tt) | extracted core and its extracted bare twin | `signoff sim signoff/alrmix.toml lo_leak --corner tt` |
| each block's shortest bench at six crossings | every row met; gain at least 9.48 dB; IF common mode 0.90 to 1.64 V | extracted | `make crossings`, runs/crossings.txt |
| gain against RF power; input 1 dB compression | about -11.8 dBm at tt | extracted | `make compression`, runs/compression.txt |
| model offsets checked against a 100 ns run with the LO on, 3 seeds | vos within 2.7 uV, step0 within 4.1 uV | extracted | `make model-cal-check`, runs/model-cal-check.txt |

Run D took 2154 s for signoff/alrmix.toml (spec 1722 s, faults 430 s) and 9 s for
signoff/alrmix_core.toml, 36 minutes with the build, over the 30-minute aim (signoff/pending, ci_time).
Its spec part ended OPEN with only iip3_model at ss_cold failing, and alrmix_core.toml ended SIGNOFF PASS.
Its fault check failed: signoff will not count the model fault gm_feed_half while its row already fails
at ss_cold, so that fault is now listed in signoff/pending too.

Run E is `.ci/run` on a clean clone of commit b05fba6, with the fault listed and the datasheet written,
and an empty HOME. It exited 0: signoff/alrmix.toml ended SIGNOFF OPEN in
2126 s (spec 1704 s, faults 421 s) with iip3_model and the gm_feed_half fault open as listed,
signoff/alrmix_core.toml ended SIGNOFF PASS in 9 s, and pytest passed 136 tests. Every figure of its
spec part equals run D's, and the whole run took 2166 s.

Run F is the same on commit 2bb5c27, after the review's mends (one figure printer for the post
scripts, run names in the datasheet). It exited 0 in 2079 s: signoff/alrmix.toml SIGNOFF OPEN in 2044 s
(spec 1651 s, faults 393 s) with the same two open items, signoff/alrmix_core.toml SIGNOFF PASS in 8 s,
and pytest 137 passed. Its spec figures equal run D's. Later commits change only text.

## Commands

`make` runs the conversion bench at tt and prints its figures. `make test` is what CI runs (.ci/run): it
installs what the project uses (apt packages as root, a Python venv under build/), builds the search for
d_cosim, compiles the model with OpenVAF, draws the core and its bare twin into build/layout (only when
layout/alrmix_core.tcl or a core netlist is newer than the GDS; `make layout` always redraws), runs
`signoff run` on both configurations with each one's wall time, runs pytest and prints signoff/pending. The
model, model_cal, sar_tb, sar_reset and flow benches are command benches inside `signoff run`; the flow
places and routes the search through the stock OpenROAD flow in its own run folder.

The recorded runs outside CI are `make iip3`, `make powerup-corners`, `make crossings`, `make dr2`, `make
model-cal-check`, `make compression`, `make nf-spectrum` and `make offsets-record`, each writing its file
in runs/. `make plots` draws the datasheet's curves from those files (it installs matplotlib into the
venv), and `make layout-png` renders docs/alrmix_core.png.

The sign-off tool `signoff` is installed on the machine and is needed by the project. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list in signoff/pending, which CI prints.
