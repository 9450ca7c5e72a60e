# Alrmix

Alrmix is a 2.45 GHz double-balanced active down-conversion mixer IP on SKY130 (sky130A, 1.8 V devices)
for the receiver of an industrial sensor node. It runs from one 1.62 to 1.98 V supply over -40 to 105 C,
converts a 2.45 GHz RF input with a 2.44 GHz LO to a 10 MHz IF, and trims its own IF offset at start-up.

The transconductor is a grounded-source nfet_01v8 pair with cross-coupled neutralizing capacitors. From
each gm gate to the opposite drain a fixed cap_mim_m3_1 and a five-bit bank of switched MOS-overlap units
cancel the differential gate-drain feedthrough, so little LO leaks back towards the antenna. The bank
code (cn4 to cn0) is found once for each part, because the MIM's own corner moves the null. A switching quad with res_high_po loads follows. A replica
bias feeds the pair mostly from a threshold-referenced loop, whose current changes little from -40 to
105 C, and partly from a constant-gm core. A 6-bit PMOS current-steering DAC, a StrongARM comparator and a
SystemVerilog successive-approximation search null the IF offset after reset.

## Block diagram

```
            vdd --RL--+------------ ifp --+-- 1 pF --+    comparator --- cmp ---> search (SV)
            vdd --RL--+--+--------- ifn --+          |    (StrongARM,          |  clk 20 MHz, rst_n
                      |  |  DAC: 63 Iu steered by d[5:0] ---+   clk, cal)        |
  lop --Cl--+      +--+--+--+                       d[5:0] <--------------------+ cal, pre, done
  lon --Cl--+--Rl--+  quad  |  sources on the gm drains dp, dn
            |      +--+--+--+
  rfp --Cc--+-gp--+  dp|  |dn          Cn: gp -> dn and gn -> dp, MIM and bank (cn4..cn0)
  rfn --Cc--+-gn--+- M1 (gp, dp)  M2 (gn, dn), sources at vss
            Rb    | (a switch across each Rb closes while pre is high)
  bias: threshold loop (Vgs/Rt) and constant-gm core (Rs), each with a start-up -> vbg (Rb), vlo (Rl),
        vbp (DAC)

  drawn leaves: alrmix_core (RL, the quad, M1 and M2, Cn and its bank), alrmix_rfcouple (Cc, Cg, Rb and
  its bypass switches), alrmix_locouple (Cl, Cs, Rl), alrmix_bias, alrmix_dac, alrmix_comp
  drawn macro: alrmix, the leaves placed and wired, with its LEF
```

| cell | file | ports | view |
|---|---|---|---|
| alrmix | ip/alrmix.spice | vdd vss rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp cn0 cn1 cn2 cn3 cn4 | the macro: drawn (layout/alrmix.tcl), LEF, extracted flat (signoff/alrmix_macro.toml) |
| alrmix_core | ip/alrmix_core.spice | gp gn glp gln ifp ifn dp dn vdd vss cn0 cn1 cn2 cn3 cn4 (gm pair, Cn and its bank, quad and loads) | drawn (layout/alrmix_core.tcl), extracted |
| alrmix_core_bare | ip/alrmix_core_bare.spice | gp gn glp gln ifp ifn dp dn vdd vss (no Cn and no bank: the isolation reference) | drawn by the core's script, extracted |
| alrmix_rfcouple | ip/alrmix_rfcouple.spice | rfp rfn vbg pre gp gn vss (Cc, Cg, Rb and its bypass switches) | drawn (layout/alrmix_rfcouple.tcl), extracted |
| alrmix_locouple | ip/alrmix_locouple.spice | lop lon vlo glp gln vss (Cl, Cs, Rl) | drawn (layout/alrmix_locouple.tcl), extracted |
| alrmix_bias | ip/alrmix_bias.spice | vdd vss vbg vlo vbp | drawn (layout/alrmix_bias.tcl), extracted |
| alrmix_dac | ip/alrmix_dac.spice | vdd vss vbp d0 d1 d2 d3 d4 d5 cal ifp ifn | drawn (layout/alrmix_dac.tcl), extracted |
| alrmix_comp | ip/alrmix_comp.spice | vdd vss inp inn clk cal out | drawn (layout/alrmix_comp.tcl), extracted |
| alrmix_sar | rtl/alrmix_sar.sv | clk rst_n cmp -> d[5:0] cal pre done | RTL, placed and routed on sky130hd by flow/flow.sh |
| alrmix (model) | model/alrmix.va | as alrmix: Verilog-A through OpenVAF, its parameters fitted from block runs at each corner |

Code k steers k·Iu into ifp and (63 - k)·Iu into ifn, d5 being the MSB. cmp = 1 means ifp was above ifn.
The search updates d on the rising clock edge, the comparator decides while clk is low, and the search
samples it at the next rising edge. rst_n is asserted asynchronously and released through two flops.
pre is high during reset and closes the Rb bypass switches. cal is high from the release until the last
decision, and turns on a half-LSB cell into ifn. After reset the search ends within 8 clock cycles.

cn0 to cn4 set the neutralizing bank (cn4 the MSB) and are held static. A part takes the code that `make
cn-find`'s procedure gives, or the design table's code for its MIM capacitance; 15 is the tt code, and
the model takes the ports without using them.

The minimum reset time after vdd is valid is 1 us. A shorter reset lets the search run before the gm
gates and the quad bias have settled, and the code it finds is then wrong.

## Results

The datasheet (docs/datasheet.md) gives every figure with its limit, worst corner, typical value and
source. Run Y is `.ci/run` on a clean clone of commit 1ec4955 with an empty HOME (2026-12-25): `signoff
run` on signoff/alrmix.toml, the power-up rows' configuration, the six drawn leaves' configurations and the
macro's configuration at tt, ss_cold, ss_hot and ff_hot, with the bank at the tt code 15. "extracted" is
the whole circuit with the capacitance-only extractions of every drawn leaf under the schematic top,
"macro" the flat extraction of the drawn macro with its top-level wiring, and "model" the Verilog-A model
fitted at that corner. The noise figure is an estimate from .noise. The noise bench holds each switch
gate at vlo plus or minus the LO peak that it sees while converting, in one state and then the other,
with the RF source resistors noiseless. The output density Sc of ifp - ifn is averaged over 1 to 15 MHz
and over both states, and F = 2 + Sc/(G^2 4kT0 100 ohm), with G the transient conversion gain from the
source EMF and T0 = 290 K.

| row | limit | result | worst at | source |
|---|---|---|---|---|
| gain_tt, gain: conversion gain | >= 5 dB | 9.93 dB at tt; 8.19 to 11.48 dB | ff_hot | extracted |
| gain_tt_stretch (stretch) | >= 8 dB | 9.93 dB | tt | extracted |
| power_tt | <= 5 mW | 4.06 mW | tt | extracted |
| isolation, core_isolation (alrmix_core.toml) | >= 10 dB | 51.5 dB; 51.3 dB | tt | extracted |
| nf: SSB noise-figure estimate | <= 20 dB | 18.01 to 19.82 dB | ss_hot | extracted |
| nf_tt_stretch (stretch) | <= 16 dB | 18.54 dB, missed | tt | extracted |
| offset_trimmed: after the search, 40 seeds | <= 15 mV | 3.56 mV | ff_hot sample 6 | extracted |
| trim_cycles | <= 16 cycles | 8 cycles, every seed | all | extracted |
| trim_range: codes to spare | >= 1 code | 28 codes | ss_cold sample 5 | extracted |
| offset_untrimmed (reported) | none | 0.01 to 4.98 mV | | extracted |
| bias_startup, bias_alive, bias_alive_held | 0.95 to 1.05; >= 1 uA | 1.0000; 8.68 uA; 8.68 uA | ss_cold | extracted |
| bias_stability: least phase margin of the bias's loops | >= 45 degrees | 78.2 to 81.3 degrees | ff_hot | extracted |
| iip3_model: two-tone IIP3 | >= -6 dBm | -2.44 to -4.23 dBm | ss_cold | model |
| offset_trimmed_model: after the search, 80 seeds | <= 15 mV | 3.51 mV | ff_hot sample 16 | model |
| model_agreement: conversion gain, model against transistors | <= 1 dB | 0.18 to 0.35 dB | ss_hot | model and extracted |
| logic_bench, logic_reset | 0 | 0 failures in 12 cases; 0 unknown outputs in 40 cases | | d_cosim with the model; Icarus |
| flow_violations, flow_setup, flow_hold | 0; >= 0 ns | 0; 13.51 ns; 0.16 ns | | sky130hd, stock OpenROAD flow |
| cn_improvement, cn_spare: the bank at its best code | >= 30 dB; >= 1 code | 39.1 to 51.5 dB; 9 codes | ff_hot; ss_cold | extracted |
| macro_gain (alrmix_macro.toml): conversion gain of the extracted macro | >= 8 dB | 8.16 to 11.46 dB; 9.90 dB at tt | ff_hot | macro |
| macro_nf (alrmix_macro.toml): SSB noise-figure estimate of the extracted macro | <= 20 dB | 18.10 to 19.92 dB; 18.63 dB at tt | ss_hot | macro |
| project rows: IF window, comparator, power-up, start-up sense nodes and held ratios, vlo headroom | see the datasheet | all met | | extracted |
| drawn leaves' rows: comp_decide, dac_dnl, rfcouple_pre, lo_gate_drive, the bias's rows (own configurations) | <= 10 ns; <= 0.5 LSB; <= 1 mV; 0.25 to 0.31 V; see the datasheet | 6.84 ns; 0.38 LSB; 0.54 mV; 0.269 to 0.271 V; all met | tt; tt; ss_cold; ss_cold; every corner | extracted leaf |

Run Y exited 0 in 2496 s (41.6 minutes). signoff/alrmix.toml ended SIGNOFF PASS in 2471 s (spec 1922 s,
faults 548 s, all five planted faults caught), and the power-up rows' configuration (1093 s beside it),
the six leaves' configurations and the macro's (457 s, its planted layout fault caught) ended SIGNOFF
PASS; pytest passed 230 tests. The noise row's worst is 19.82 dB at ss_hot with the leaves under the
schematic top and 19.92 dB on the extracted macro. CI's time is listed in signoff/pending (ci_time,
notes/ci-run-time.md).

Figures outside CI, each from its own recorded run. The macro's records and the transistors' two-tone
IIP3 were made on the circuits of run Y. The bank's records, the operating point and the crossings
(runs T, F, O and X3 of doc/design_review.rst) were made on the circuits of run U, before the coupling
networks were drawn, the loads lengthened from 3.5 to 3.65 um a half and the gate shunts cut to
0.26 pF, and have not been made again. The others are from the circuits of run G and have not been made
again since.

| figure | result | source | run |
|---|---|---|---|
| the LO at the RF source on the extracted macro, 3 seeds at tt, each part's code from cn_find; bare macro | -127.3 to -141.8 dBm; -73.1 to -108.9 dBm, 22.3 to 64.3 dB more | macro and its bare twin | `make macro-leak`, runs/macro-leak.txt |
| two-tone IIP3 and noise-figure estimate at tt, macro against leaves | -3.08 against -3.15 dBm; 18.63 against 18.54 dB | macro; extracted | `make macro-figures`, runs/macro-figures.txt |
| the macro's noise-figure estimate at ss, 1.98 V and at ff and tt, 1.62 V, all at 105 C | 19.73, 19.72 and 19.71 dB | macro | `make macro-nf-hot`, runs/macro-nf-hot.txt |
| two-tone IIP3 of the transistors, -30 and -25 dBm a tone (aim -3 dBm, listed in signoff/pending) | -3.15 dBm (tt), -4.90 dBm (ss_cold), -3.21 dBm (ss_hot), -2.91 dBm (ff_hot); model 0.43 to 0.71 dB above each | extracted; model | `make iip3`, runs/iip3.txt |
| power-up at ss_cold, ss_hot and ff_hot | gate error 0.20, 0.23, 0.06 mV; residual 0.87, 1.53, 1.79 mV | extracted | `make powerup-corners`, runs/powerup-corners.txt |
| LO reaching the RF source, with the bank at code 15 and without Cn | -144.3 and -104.7 dBm (tt) | extracted core and its extracted bare twin | `signoff sim signoff/alrmix.toml lo_leak --corner tt` |
| each block's shortest bench at six crossings, the two-tone and the bank's design table at ss, -40 C, 1.62 V, res and cap low | every row met; gain at least 7.23 dB; IF common mode 1.08 to 1.46 V; vdd - vlo at least 0.320 V; IIP3 -4.00 dBm (transistors); bank 46.5 dB at code 20 | extracted | `make crossings`, runs/crossings.txt |
| the bank's best code at each corner, and the tt code held | codes 9 to 21, 38.9 to 51.1 dB; the tt code gives 19.8 to 22.7 dB elsewhere | extracted | `make cn-table`, runs/cn-table.txt |
| a part's bank code from the LO at the RF source, 3 seeds at tt and ss_cold | every part within one code of its iso optimum | extracted | `make cn-find`, runs/cn-find.txt |
| the gm pair's operating point | 0.98 mA a side at gm/ID 12.5 (tt); 0.81 to 1.10 mA | schematic core | `make op-record`, runs/op.txt |
| gain against RF power; input 1 dB compression | about -12.1 dBm at tt | extracted | `make compression`, runs/compression.txt |
| model offsets checked against a 100 ns run with the LO on, 3 seeds | vos within 3.7 uV, step0 within 1.3 uV | extracted | `make model-cal-check`, runs/model-cal-check.txt |
| noise-figure estimate against IF frequency, tt | see docs/nf_spectrum.png | extracted | `make nf-spectrum`, runs/nf-spectrum.txt |

Earlier clean-clone CI runs, with their wall times, are listed in doc/ci_runs.md.

## Commands

`make` runs the conversion bench at tt and prints its figures. `make test` is what CI runs (.ci/run): it
installs what the project uses (apt packages as root, a Python venv under build/), builds the search for
d_cosim, compiles the model with OpenVAF, draws the core with its bare twin, the coupling leaves, the
bias, the DAC and the comparator into build/layout and then the macro with its LEF and its bare twin
(each only when its script or netlist is newer than its GDS; `make layout` or `make layout-CELL` always
redraws), runs `signoff run` on signoff/alrmix.toml with the power-up rows' configuration
(signoff/alrmix_powerup.toml), the six drawn leaves' own configurations, the macro's configuration
(signoff/alrmix_macro.toml) and pytest beside it, prints each configuration's wall time and the short
runs' logs after it, and prints signoff/pending. The
model, model_cal, sar_tb, sar_reset and flow benches are command benches inside `signoff run`; the flow
places and routes the search through the stock OpenROAD flow in its own run folder.

The recorded runs outside CI are `make iip3`, `make powerup-corners`, `make crossings`, `make dr2`, `make
model-cal-check`, `make compression`, `make nf-spectrum`, `make offsets-record`, `make op-record`, `make
cn-table` (the bank's best code at each corner), `make cn-find` (a part's bank code found from the LO
at the RF source, over mismatch seeds), `make macro-leak` (the same on the extracted macro and its bare
twin), `make macro-figures` (two-tone IIP3 and the noise-figure estimate on the extracted macro) and
`make macro-nf-hot` (the macro's noise-figure estimate at ss, 1.98 V and at ff and tt, 1.62 V, all at
105 C), each writing its file in runs/. `make plots` draws the datasheet's curves from those files
(it installs matplotlib into the venv), and `make layout-png` renders each drawn cell and the macro into
docs/.

The sign-off tool `signoff` is installed on the machine and is needed by the project. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list in signoff/pending, which CI prints.
