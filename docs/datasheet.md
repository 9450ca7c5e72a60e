# Alrmix datasheet

Alrmix is a 2.45 GHz double-balanced active down-conversion mixer IP on SKY130 (sky130A, 1.8 V devices)
for the receiver of an industrial sensor node. It converts a 2.45 GHz RF input with a 2.44 GHz LO to a low
IF (1 to 15 MHz, 10 MHz nominal) and trims its own IF offset at start-up. It runs from one supply of 1.62
to 1.98 V over -40 to 105 C and draws 4.06 mW at 1.8 V and 27 C (run Y below, extracted).

The transconductor is a grounded-source nfet_01v8 pair with cross-coupled neutralizing capacitors. From
each gm gate to the opposite drain, a fixed cap_mim_m3_1 and a five-bit bank of switched MOS-overlap
units cancel the differential gate-drain feedthrough. The bank code (cn4 to cn0) is set once for each part,
because the MIM's own corner moves the null. A
switching quad with res_high_po loads follows. A replica bias feeds the pair mostly from a
threshold-referenced loop, whose current changes little from -40 to 105 C, and partly from a constant-gm
core. A 6-bit PMOS current-steering DAC, a StrongARM comparator and a successive-approximation search in
SystemVerilog null the IF offset after reset.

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
```

| block | cell | file | view |
|---|---|---|---|
| gm pair with Cn and its bank, quad, loads | alrmix_core | ip/alrmix_core.spice, layout/alrmix_core.tcl | drawn (Magic), extracted |
| input coupling, gate shunt, gate bias with the pre switches | alrmix_rfcouple | ip/alrmix_rfcouple.spice, layout/alrmix_rfcouple.tcl | drawn (Magic), extracted |
| LO coupling and divider, switch-gate bias | alrmix_locouple | ip/alrmix_locouple.spice, layout/alrmix_locouple.tcl | drawn (Magic), extracted |
| replica bias, threshold loop and constant-gm core with their start-ups | alrmix_bias | ip/alrmix_bias.spice, layout/alrmix_bias.tcl | drawn (Magic), extracted |
| trim DAC | alrmix_dac | ip/alrmix_dac.spice, layout/alrmix_dac.tcl | drawn (Magic), extracted |
| comparator | alrmix_comp | ip/alrmix_comp.spice, layout/alrmix_comp.tcl | drawn (Magic), extracted |
| search | alrmix_sar | rtl/alrmix_sar.sv | RTL, placed and routed on sky130hd by flow/ |
| the macro: the leaves placed and wired | alrmix | ip/alrmix.spice, layout/alrmix.tcl | drawn (Magic), LEF, extracted flat |
| behavioural model | alrmix | model/alrmix.va | Verilog-A (OpenVAF) |

![The macro](alrmix.png)

![Drawn core](alrmix_core.png)

![Drawn RF coupling](alrmix_rfcouple.png)

![Drawn LO coupling](alrmix_locouple.png)

![Drawn bias](alrmix_bias.png)

![Drawn trim DAC](alrmix_dac.png)

![Drawn comparator](alrmix_comp.png)

## Pins

| pin | direction | edge, metal | description |
|---|---|---|---|
| vdd, vss | supply | ring on every edge, met5 | 1.62 to 1.98 V; vss is the outer ring, vdd the inner |
| rfp, rfn | input | south, met3 | RF, 2.45 GHz, differential, AC coupled (20 pF a side) |
| lop, lon | input | north, met4 | LO, 2.44 GHz sine, 0 dBm available from 100 ohm differential, AC coupled (1 pF a side) |
| ifp, ifn | output | west, met4 | IF, differential, DC coupled, common mode 1.08 V (ss_cold) to 1.48 V (ff_hot) while converting (run Y, extracted macro); load 1 pF a side |
| d0 to d5 | input | west, met4 | trim code from alrmix_sar (d5 the MSB); code k steers k·Iu into ifp and (63 - k)·Iu into ifn |
| cal | input | west, met4 | from alrmix_sar: high during the search; turns on the comparator and a half-LSB cell into ifn |
| pre | input | west, met4 | from alrmix_sar: high during reset; closes the switches across the gate bias resistors |
| clk | input | west, met4 | 20 MHz; the comparator decides while clk is low |
| cmp | output | west, met4 | comparator decision to alrmix_sar: 1 when ifp was above ifn |
| cn0 to cn4 | input | west, met2 | neutralizing bank code, rail to rail, cn4 the MSB; a high bit switches its units in on both halves; held static, set once for each part (see "Neutralizing-capacitor bank") |

The search's own pins are clk, rst_n (asynchronous assertion, released through two flops), cmp, and the
outputs d[5:0], cal, pre and done (high once the search has finished).

## Macro

The macro is 262 by 296.5 um (0.0777 mm2). The RF pair enters on the south edge and the LO pair on the
north edge. IF, trim code, control and bank code leave on the west edge, and vdd and vss run as two
rings on met5 along every edge, vss outside. The RF coupling capacitors fill the south third, and the
rings pass outside their gate sheets, because capacitance on the gm gates lowers the RF there and
raises the noise figure (notes/macro-noise-ss-hot.md). The switch-gate lines run down the mirror axis
on met5 from the LO coupling at the north edge and change sides once, half way, so each passes the p
and the n half for the same length (notes/macro-layout.md). Nothing of the macro lies above met5.

| view | file | made by |
|---|---|---|
| GDS | build/layout/alrmix.gds | `make` (layout/alrmix.tcl in Magic, over the leaves' GDS) |
| LEF, pins on metal, the rest as obstructions | build/layout/alrmix.lef | `make`, Magic's `lef write -hide` |
| extracted netlist, flat, capacitance only | build/extracted/alrmix.spice | `signoff extract signoff/alrmix_macro.toml` |
| schematic | ip/alrmix.spice and the leaves' files | |

signoff/alrmix_macro.toml signs the macro off on its own: DRC, LVS against ip/alrmix.spice, the LEF, and
two rows on the whole extracted macro at every corner, the conversion gain (at least 8 dB) and the SSB
noise-figure estimate of the noise bench (at most 20 dB). In run Y it ended SIGNOFF PASS and caught its
planted fault (the IF pair crossed into the DAC):

| corner | conversion gain | noise-figure estimate |
|---|---|---|
| tt | 9.90 dB | 18.63 dB |
| ss_cold | 11.46 dB | 18.10 dB |
| ss_hot | 8.53 dB | 19.92 dB |
| ff_hot | 8.16 dB | 19.36 dB |

At the hot crossings beside these corners the extracted macro's estimate is 19.73 dB at ss, 1.98 V,
19.72 dB at ff, 1.62 V and 19.71 dB at tt, 1.62 V, all at 105 C (`make macro-nf-hot` on the circuits of
run Y, runs/macro-nf-hot.txt).

The top-level wiring against the leaves extracted under the schematic top, at tt (`make macro-figures`,
runs/macro-figures.txt, and `make macro-leak`, runs/macro-leak.txt, both on the circuits of run Y):

| figure, tt | extracted macro | leaves extracted, schematic top |
|---|---|---|
| two-tone IIP3 of the transistors, available source power | -3.08 dBm | -3.15 dBm |
| SSB noise-figure estimate, 1 to 15 MHz | 18.63 dB | 18.54 dB |
| LO peak at the switch gates | 0.263 V | 0.268 V |
| LO at the RF source, each part's code from cn_find (14 for each of 3 seeds) | -127.3 to -141.8 dBm | |
| LO at the RF source, bare macro (no Cn) | -73.1 to -108.9 dBm | |
| LO at the RF source, tt code 15 held | -105.8 to -116.5 dBm | |

With its found code each part's LO at the RF source lies 22.3 to 64.3 dB under its bare twin's, against
the 10 dB that R14 asks. The bare twin's figure spreads widely over the three parts (-73.1, -108.9 and
-77.5 dBm), as the bare core's did under the schematic top (-73.2 to -95.4 dBm, run F).

### Integration

- LO: a 2.44 GHz sine of 0 dBm available from 100 ohm differential, at the north edge. Cl and Cs divide
  it to about 0.27 V peak at the quad's gates (the LO leaf's row, 0.25 to 0.31 V into 0.1 pF a side:
  0.269 to 0.271 V extracted, run Y). The figures hold for 0 dBm, the only level characterised.
- RF: 100 ohm differential at the south edge. The bottom plates of Cc sit on rfp and rfn, so each pin
  carries 0.15 pF to the substrate beside the pad (extracted RF leaf, run RL).
- Supply: decouple vdd to vss next to the macro, which has no capacitor between them of its own.
  Strap the rings from the supply grid on met5 or above along any edge.
- Bank code: drive cn0 to cn4 rail to rail, static, with the part's code (15 is the tt code, see
  "Neutralizing-capacitor bank").
- Reset and pre: hold rst_n low for at least 1 us after vdd is valid, so that pre closes the gate bias
  switches long enough (the RF leaf's row: gates within 1 mV of vbg after 1 us of pre, 0.54 mV at
  ss_cold, extracted, run Y). pre must fall before the search starts, as alrmix_sar does.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| process corners judged | tt; ss at 1.62 V, -40 and 105 C, res and cap high; ff at 1.98 V, 105 C, res and cap low |
| RF source | 100 ohm differential through 2 nH bond wires (Q 20) and 75 fF pads |
| LO | 2.44 GHz, 0 dBm available from 100 ohm differential, 75 fF pads |
| IF load | 1 pF a side plus the comparator |
| clock | 20 MHz, 1 ns edges, logic levels at vdd |

## Start-up

1. vdd rises (100 ns to 1 ms ramps are covered by the start-up rows). The bias starts on its own.
2. rst_n must be held low for at least 1 us after vdd is valid. While reset holds, pre is high and the gm
   gates charge through the bypass switches.
3. rst_n is released. After two clock cycles for the synchroniser, pre falls, cal rises, and the search
   takes one decision a cycle, MSB first. done rises 8 cycles after the release (400 ns at 20 MHz) and cal
   falls with it.
4. The code is held until the next reset. The RF input should be quiet and the LO running during the
   search, since the search trims the offset that the LO's own feedthrough leaves.

A shorter reset lets the search run before the gm gates and the quad bias have settled, and the code it
finds is then wrong (notes/powerup-gate-settling.md).

## Performance

Run Y is `.ci/run` on a clean clone of commit 1ec4955 with an empty HOME (2026-12-25): `signoff run` on
signoff/alrmix.toml, the power-up rows' configuration, the drawn leaves' own configurations and the
macro's configuration at tt, ss_cold, ss_hot and ff_hot, with 10 fixed mismatch seeds a corner on the
transistor trim rows, 20 on the model's and 30 on the comparator's offset, and the bank at the tt code 15.
In the source column, "extracted" means the whole circuit with the capacitance-only extractions of every
drawn leaf under the schematic top, "macro" the flat extraction of the drawn macro with its top-level
wiring, and "model" the Verilog-A model with its parameters fitted at that corner. Typical is tt. Runs
Y, W and W2 are clean-clone CI runs (README, doc/ci_runs.md); the other runs named here are listed in
doc/design_review.rst.

| figure | limit | worst (corner) | typical | source | run |
|---|---|---|---|---|---|
| voltage conversion gain, 10 MHz IF over RF at the pads | >= 5 dB | 8.19 dB (ff_hot) | 9.93 dB | extracted | Y |
| conversion gain, stretch | >= 8 dB at tt | | 9.93 dB | extracted | Y |
| conversion gain of the macro, top-level wiring included | >= 8 dB | 8.16 dB (ff_hot) | 9.90 dB | macro | Y |
| supply power while converting, LO source excluded | <= 5 mW at tt | | 4.06 mW | extracted | Y |
| isolation improvement with Cn, 2.45 GHz, bank at the tt code | >= 10 dB at tt | | 51.5 dB | extracted core and extracted bare twin | Y |
| SSB noise figure, estimate, 1 to 15 MHz | <= 20 dB | 19.82 dB (ss_hot) | 18.54 dB | extracted | Y |
| SSB noise figure of the macro, estimate, top-level wiring included | <= 20 dB | 19.92 dB (ss_hot) | 18.63 dB | macro | Y |
| SSB noise figure, estimate, stretch | <= 16 dB at tt | | 18.54 dB, missed | extracted | Y |
| IF offset after the search, worst of 10 seeds | <= 15 mV | 3.56 mV (ff_hot) | 3.48 mV | extracted | Y |
| search time from reset release | <= 16 cycles | 8 cycles | 8 cycles | extracted, search in d_cosim | Y |
| trim codes to spare | >= 1 code | 28 codes (ss_cold) | 30 codes | extracted | Y |
| IF offset before the search (reported) | none | 4.98 mV | 4.76 mV | extracted | Y |
| bias current after a ramp over its operating point, 100 ns and 1 ms ramps | 0.95 to 1.05 | 0.999999 to 1.00002 | 1.0000 | extracted | Y |
| bias reference current after a ramp | >= 1 uA | 8.68 uA (ss_cold, 100 ns) | 14.19 uA | extracted | Y |
| least phase margin of the bias's feedback loops | >= 45 degrees | 78.2 degrees (ff_hot) | 79.0 degrees | extracted | Y |
| two-tone IIP3, 2.450 and 2.451 GHz, available source power | >= -6 dBm | -4.23 dBm (ss_cold) | -2.44 dBm | model | Y |
| IF offset after the search, worst of 20 seeds | <= 15 mV | 3.51 mV (ff_hot) | 3.45 mV | model | Y |
| model against transistors on conversion gain | <= 1 dB | 0.35 dB (ss_hot) | 0.18 dB | model and extracted | Y |
| logic bench failures (12 cases) | 0 | 0 | | search in d_cosim against the model | Y |
| unknown outputs after reset release (40 cases) | 0 | 0 | | RTL in Icarus | Y |
| routing, antenna and DRC violations of the search | 0 | 0 | | sky130hd, stock OpenROAD flow | Y |
| setup slack, slow and fast corners, 5 % derate, 20 MHz | >= 0 ns | 13.51 ns | | sky130hd, stock OpenROAD flow | Y |
| hold slack, slow and fast corners, 5 % derate | >= 0 ns | 0.16 ns | | sky130hd, stock OpenROAD flow | Y |

The project adds rows of its own, all met in run Y:

| figure | limit | worst (corner) | typical | source |
|---|---|---|---|---|
| IF common mode while converting | >= 0.75 V | 1.08 V (ss_cold) | 1.28 V | extracted |
| supply less the IF common mode | >= 0.25 V | 0.497 V (ss_hot) | 0.519 V | extracted |
| comparator decision for 1 mV at 0.75 V and vdd - 0.25 V | <= 10 ns | 9.47 ns (ss_cold, 0.75 V) | 4.92 to 6.84 ns | extracted |
| comparator decisions wrong for +-1 mV | 0 | 0 | 0 | extracted |
| comparator current with cal low | <= 1 uA | 1.3 nA (ff_hot) | 0.2 nA | extracted |
| comparator offset, sigma of 30 samples, tt and ss_cold | <= 1.5 mV | 1.46 mV (tt, vdd - 0.25 V) | 0.92 to 1.46 mV | extracted |
| bias current 30 us after release from zero current | >= 1 uA | 8.68 uA (ss_cold) | 14.19 uA | extracted |
| threshold loop current after a ramp over its operating point | 0.95 to 1.05 | 0.99999 to 1.0000 | 1.0000 | extracted |
| threshold loop current 30 us after release from zero current | >= 1 uA | 7.80 uA (ss_hot) | 9.39 uA | extracted |
| gm gates' error when pre falls after the 1 us reset | <= 5 mV | 0.23 mV (ss_hot, run B2) | 0.017 mV | extracted |
| IF offset after power-up and the search | <= 15 mV | 1.79 mV (ff_hot, run B2) | 1.30 mV | extracted |
| bias and loop currents 30 us after the held start over their operating points | 0.95 to 1.05 | 0.99999 to 1.0000 | 1.0000 | extracted |
| start-up sense nodes sx and sy, in the operating point, after a ramp and after the held start | <= 0.1 V | 0.029 V (sx, ff_hot) | 0.021 V | extracted |
| supply less vlo, the quad's gate common mode | >= 0.3 V | 0.337 V (ss_cold) | 0.498 V | extracted |
| bank isolation improvement at the corner's best code | >= 30 dB | 39.1 dB (ff_hot) | 51.5 dB | extracted |
| bank codes to spare at either end | >= 1 code | 9 codes (ss_cold) | 15 codes | extracted |

The comparator's and the DAC's own configurations hold one row at tt on that leaf alone, extracted, both
met in run Y: the comparator's decision time (comp_decide, 4.92 to 6.84 ns) and the DAC's worst step
nonlinearity over every code, worst of 20 mismatch samples (dac_dnl, 0.38 LSB against 0.5 LSB, with the
bias's reference at tt). The bias's
own configuration holds its start-up rows and the phase margin of its loops at every corner, on the bias
alone, extracted. With the switch replica fed through Rv, `signoff run signoff/alrmix_bias.toml` gives
a least phase margin of 78.2 degrees (threshold loop, ff_hot; limit 45), vdd - vlo of 0.337 V or more
(ss_cold; limit 0.3 V), start-up sense nodes at 0.029 V or less (limit 0.1 V) and held ratios of 1.0000
(notes/bias-repairs.md). The drawn comparator decides later than its schematic did
(7.26 ns worst in run G), because p, q, x and y carry more wiring than their old estimates
(notes/comp-layout.md). The coupling leaves' own rows, met in run Y: the gates
within 0.54 mV of vbg at the end of a 1 us pre pulse (rfcouple_pre, ss_cold, limit 1 mV) and an LO of
0.269 to 0.271 V peak at the switch gates into 0.1 pF (lo_gate_drive, limits 0.25 and 0.31 V). The other
records outside CI (run B2, the curves and the comparisons) were made before the leaves were drawn, on
the circuits of run G. The bank's records, the operating point and the crossings are on the circuits of
run U, before the coupling networks were drawn and the loads lengthened.

The power-up rows run at tt in CI. Run B2 (`make powerup-corners`, runs/powerup-corners.txt) gives the
other corners. The transistors' own two-tone is recorded outside CI by `make iip3` with every leaf
extracted under the schematic top, on the circuits of run Y (runs/iip3.txt), with the model beside it.
On the extracted macro the transistors give -3.08 dBm at tt (`make macro-figures`,
runs/macro-figures.txt).

| corner | transistors | model | apart |
|---|---|---|---|
| tt | -3.15 dBm | -2.44 dBm | 0.71 dB |
| ss_cold | -4.90 dBm | -4.23 dBm | 0.66 dB |
| ss_hot | -3.21 dBm | -2.69 dBm | 0.52 dB |
| ff_hot | -2.91 dBm | -2.48 dBm | 0.43 dB |

At the ss, -40 C, 1.62 V, res-low crossing the transistors give -4.00 dBm on the circuits of run U
(`make crossings`, runs/crossings.txt, run X3). The threshold-referenced bias holds the pair's current at cold, where a constant-gm
bias left it near weak inversion (notes/bias-threshold-loop.md).

## Curves

The curves are drawn by `make plots` (docs/plots.py) from the records in runs/, each of which names the
command that made it.

![Gain against RF power](gain_compression.png)

Conversion gain against the available RF power at tt on the extracted core (runs/compression.txt, `make
compression`, on the circuits of run G). The input 1 dB compression point lies near -12.1 dBm. At -5 dBm
the IF common mode falls to 0.69 V and the gain collapses to 1.8 dB.

![Noise-figure estimate against IF frequency](nf_spectrum.png)

SSB noise-figure estimate against IF frequency at tt on the extracted core (runs/nf-spectrum.txt, `make
nf-spectrum`, on the circuits of run G). The gm pair's flicker noise sets the rise below a few MHz. The nf row judges the average
over 1 to 15 MHz.

![IF offset before and after trim](offset_trim.png)

The model's IF offset before and after the search, 20 seeds at each corner (runs/offsets.txt, `make
offsets-record` from the model_cal runs of run G).

## What neutralization buys here

In this topology the gm drains face the quad's sources, a low impedance, so the gate-drain capacitance
carries little Miller gain and cancelling it leaves the conversion gain where it was. On the first cut's
schematics the gain was 12.80 dB with the neutralizing capacitors and 12.84 dB without them (R4 of
doc/design_review.rst). What the
capacitors buy is reverse isolation, which keeps the LO off the antenna:

| figure (tt) | with Cn | without Cn | core | run |
|---|---|---|---|---|
| differential drain-to-gate isolation at 2.45 GHz, improvement | 53.0 dB better | reference | extracted core and its extracted bare twin | G |
| LO reaching the RF source | -144.3 dBm (bank at code 15) | -104.7 dBm | extracted core and its extracted bare twin | lo_leak bench (`signoff sim signoff/alrmix.toml lo_leak --corner tt`) on the circuits of run U |
| LO reaching the RF source, fixed 4.08 um Cn before the bank | -149.3 dBm | -104.5 dBm | extracted core and its extracted bare twin | lo_leak bench on the circuits of run G |
| LO reaching the RF source | -151.0 dBm | -103.5 dBm | schematic core, where Cn equals Cgd by construction | lo_leak bench on the schematic core before the layout (R4 of doc/design_review.rst) |

The isolation row asks for 10 dB. On the drawn core the capacitors' null depends on the drawn gate-drain
coupling, so Cn was re-centred on the extraction (notes/cn-recentre.md, notes/cn-bank.md). With the bank
at the tt code the LO at the RF source improves by 39.6 dB, against 44.8 dB with the fixed Cn, which was
centred on tt alone; at the other corners the bank keeps the null that the fixed Cn lost (see
"Neutralizing-capacitor bank"). Before the core was drawn as two mirror-image halves it improved by only 16.4 dB (-117.7
against -101.3 dBm): the unequal loads of the two halves turned the differential LO into common mode,
which Cn does not cancel (R11 of doc/design_review.rst).

## Neutralizing-capacitor bank

A fixed Cn can be centred on one corner only: the MIM moves by about +18 % and -17 % with its own corner
while the gate-drain capacitance does not follow, and with the fixed 4.08 um plate the improvement fell
from 53.0 dB at tt to about 15 dB at ss_cold, ss_hot and ff_hot. Each Cn is now an 18.6 fF MIM in
parallel with five binary bits of off-nfet overlap units (0.54 fF a step, 1.5 % of the null), switched on
the drain side by lvt switches whose gates are fed through 9.7 kohm. Both halves take the same code.

Best code and improvement over the bare core, extracted core, from `make cn-table` (runs/cn-table.txt,
run T of doc/design_review.rst):

| corner | best code | improvement | codes to spare | tt code 15 held |
|---|---|---|---|---|
| tt | 15 | 51.1 dB | 15 | 51.1 dB |
| ss_cold (cap high) | 9 | 41.9 dB | 9 | 19.8 dB |
| ss_hot (cap high) | 9 | 45.4 dB | 9 | 21.0 dB |
| ff_hot (cap low) | 21 | 39.0 dB | 10 | 21.2 dB |
| ss, -40 C, 1.62 V, cap low | 20 | 46.5 dB | 11 | 22.7 dB |
| tt, -40 C | 15 | 44.0 dB | 15 | 44.0 dB |
| tt, 105 C | 15 | 50.2 dB | 15 | 50.2 dB |

The rows cn_improvement (at least 30 dB) and cn_spare (at least 1 code) hold at every corner. With three
mismatch seeds a corner the best code moves by one code at most (ff_hot and the cap-low crossing).

### Finding a part's code

The least total LO at the RF pins cannot select the code, because strays that the code does not move are
larger than one step. The procedure instead reads the LO at the RF source as a vector twice, with the
trim code forced to 0 and to 63, at two bank codes. The IF offset reverses the differential LO that the
quad leaves on the gm drains, so the difference of the two readings holds only the drain-to-gate path
that the bank controls. The difference is linear in the bank code, and its zero gives the part's code.
A part may instead take its code from the MIM capacitance of the wafer's test structure through the
design table above.

`make cn-find` simulates the procedure on the whole circuit with the leaves extracted, three mismatch
seeds at tt and at ss_cold (runs/cn-find.txt, run F):

| corner, seed | zero of the difference | code found | iso optimum | LO at the RF source, code found | tt code 15 held | bare core |
|---|---|---|---|---|---|---|
| tt, 1 | 14.50 | 14 | 15 | -122.4 dBm | -125.7 dBm | -73.2 dBm |
| tt, 2 | 14.45 | 14 | 15 | -138.6 dBm | -134.0 dBm | -77.2 dBm |
| tt, 3 | 14.51 | 15 | 15 | -132.2 dBm | -132.2 dBm | -95.4 dBm |
| ss_cold, 1 | 7.99 | 8 | 9 | -127.1 dBm | -103.5 dBm | -73.4 dBm |
| ss_cold, 2 | 7.92 | 8 | 9 | -136.3 dBm | -112.7 dBm | -77.3 dBm |
| ss_cold, 3 | 8.01 | 8 | 9 | -133.0 dBm | -109.2 dBm | -94.7 dBm |

Every part lands within one code of its iso optimum. The zero sits about half a code below the optimum,
so two of three parts at tt take the code below it. At ss_cold the found code keeps the LO at the RF source
about 24 dB lower than the tt code held for every part would. The LO column is read at the trim code that
nulls each part's IF offset.

A part is calibrated once, at one temperature. The code found at 27 C, used at -40 C and 105 C on the
same part (extracted core, runs/cn-temperature.txt, run F), gives an improvement of 36.0 to 43.9 dB at -40 C (best code
there: 42.4 to 43.9 dB) and 33.8 to 50.1 dB at 105 C (best code there: 49.7 to 50.4 dB).

### Cost

The bank loads the gm drains with its switches and wiring. Against the fixed Cn at tt, on the extracted
core and the bias of run L (run BK and run I4 of doc/design_review.rst, against run L and run I3), the gain is 9.73 dB against 10.44 dB, the noise-figure estimate 17.95 dB
against 17.14 dB, and the transistors' IIP3 -3.55 dBm against -3.15 dBm. Each misses its budget (0.3 dB,
0.2 dB and 0.3 dB), after three attempts recorded in notes/cn-bank.md, and stays listed in signoff/pending
(cn_bank_cost).

## Comparison with a published neutralized mixer

The technique is the one described in "Design of Mixer using Neutralization Technique" (M.-H. Choi,
W.-H. Choi, Y.-S. Kim, 2008; sections 3 and 4): a 2.4 GHz grounded-source double-balanced mixer in a
0.25 um CMOS process at 1.5 V, with 1 pF neutralizing capacitors, simulated and measured with the same
2.45 GHz RF, 2.44 GHz LO, 10 MHz IF, 2 nH bond wires and 75 fF pads. Its table of simulated and measured
results (section 4) against Alrmix at tt:

| figure | Alrmix, tt (run Y; P1dB from runs/compression.txt on the circuits of run G, IIP3 of the transistors from runs/iip3.txt) | Choi et al., simulated, without / with Cn | Choi et al., measured, without / with Cn |
|---|---|---|---|
| supply | 1.8 V | 1.5 V | 1.5 V |
| power | 4.06 mW | 1.88 mW | 1.94 mW |
| LO | 0 dBm | -5 dBm | -5 dBm |
| voltage conversion gain | 9.93 dB (extracted) | 4.0 / 8.5 dB | 2.8 / 5.7 dB |
| SSB noise figure | 18.54 dB (estimate, extracted) | 20.6 / 17.1 dB | not measured |
| input P1dB | about -12.1 dBm (extracted, runs/compression.txt) | -8.3 / -9.6 dBm | -9.5 / -11.2 dBm |
| IIP3 | -3.15 dBm (transistors, extracted); -2.44 dBm (model) | 1.0 / 0.3 dBm | 2.1 / 0.7 dBm |

Note the difference in what the capacitors do. In the published mixer they are 1 pF, far above the
gate-drain capacitance, and raise the conversion gain by 4.5 dB (simulated) at a cost of 0.7 dB of IIP3.
In Alrmix they match the gate-drain capacitance (the 18.6 fF fixed MIM and about 8 fF of the bank at the
tt code, notes/cn-bank.md), leave the gain nearly unchanged, and null the reverse path instead. The Alrmix
pair carries 0.98 mA a side at a gm/ID of 12.5 at tt (schematic core, runs/op.txt, run O of
doc/design_review.rst), chosen
with the gate length for the noise figure (notes/gm-length.md), and its IIP3 is the lower for it.

"Design of Variable Gain Receiver Front-end with Wide Gain Variable Range and Low Power Consumption for
5.25 GHz" (Y. Ahn, J. Jeong, 2011; Table 1) gives a second point: a whole front end at 5.25 GHz (an LNA
and a folded single-balanced mixer at 0.9 V, 0.18 um CMOS) with 33.2 / 16.2 dB of voltage gain, 4.8 /
8.7 dB of noise figure, -12.6 / -8.5 dBm IIP3 and 7.1 / 2.6 mW at its maximum and minimum gain. Its
figures include the LNA's gain, so only the power compares directly: Alrmix's 4.06 mW lies between the
front end's two settings while converting alone.

## Known limits

- The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
  transient, so the noise bench holds each switch gate at vlo plus or minus the LO peak that it sees while
  converting, in one state and then the other, and runs .noise with the RF source resistors noiseless.
  The output density Sc of ifp - ifn is averaged over 1 to 15 MHz and over both states, and
  F = 2 + Sc/(G^2 4kT0 100 ohm), with G the transient conversion gain from the source EMF and T0 = 290 K,
  which is the double-sideband figure plus 3 dB. Low-frequency noise ahead of the quad (the gm pair's
  flicker, Rb) is overstated by this estimate, white noise is not.
- The design aimed at -3 dBm IIP3 on the transistors (R2 of doc/design_review.rst) and reaches -2.91
  to -3.21 dBm at tt, ss_hot and ff_hot and -4.90 dBm at ss_cold with every leaf extracted under the
  schematic top (`make iip3` on the circuits of run Y, runs/iip3.txt). At ss_cold the IF common mode,
  1.08 V there while converting (run Y), limits the quad's headroom (notes/iip3-ss-cold.md).
- The threshold-referenced bias does not track RL/Rs, so the gain spreads over 8.19 to 11.48 dB across
  the corners (run Y), where the constant-gm bias held 9.3 to 10.7 dB.
- The noise-figure stretch goal (16 dB at tt) is missed at 18.54 dB (run Y). At ss_hot the noise row
  holds by 0.18 dB with the leaves under the schematic top (19.82 dB) and by 0.08 dB on the extracted
  macro (19.92 dB, run Y).
- Every leaf and the macro are drawn, and their extractions hold capacitance only. The whole-circuit
  configuration (signoff/alrmix.toml) simulates the extracted leaves under the schematic top, and only the
  macro's own configuration simulates the top-level wiring. Magic's extraction of the kit counts the m4
  over m3 overlap inside every MIM on top of the device, so the extracted Cc reads about 4 % high and
  Cl's pad-to-gate coupling about 46 fF high (notes/rfcouple-layout.md, notes/locouple-layout.md).
- The isolation figure and the LO at the RF source are given at tt only.
- The trim is made once, at start-up, with the RF input quiet. Drift of the offset with temperature
  after the trim is not characterised.
- The bias draws about 236 uA at tt (startup bench's operating point), more than the 0.2 mA that the
  plan set aside for it: the replicas' feeds carry the pair's current ratio, and the gm replica's feed
  settles the gm gates within the minimum reset time. The power row is met.
- The model carries the conversion path, the two-tone and the offset trim. It has no noise, no LO
  leakage and no supply current, and its parameters are fitted at one corner at a time from block runs.
- CI misses its 30-minute aim: run Y took 41.6 minutes with the macro's noise row, runs W and W2 39.6 and
  44.3 minutes with every leaf and the macro drawn, runs U and V 42.9 and 40.0 minutes with the bank, and
  runs K and L 37.6 and 34.1 minutes with the bias, DAC and comparator drawn, against 31.7 and 29.6
  minutes in runs G and H before they were drawn. The extracted leaves' work cannot fit in 30 minutes on
  8 cores (signoff/pending, ci_time; notes/ci-run-time.md).
