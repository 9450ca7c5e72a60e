# Bias repairs: start-up sensing, loop margins and vlo headroom

Three faults of the bias generator were open: the start-up rows could not see a wrong operating point, no
bench showed the stability of its feedback loops, and vlo left less than 0.3 V of headroom at the cold
res-low crossing. A fourth, smaller one was in the DAC bench, which fed the units the tt reference at every
corner. Unless a section says otherwise, every figure below is from the drawn bias, extracted with
capacitance only.

## Start-up rows that could not see a wrong operating point

Cause: the ramp and held rows compared the end of the transient with an operating point that carried the
same fault. An earlier start-up that sensed vtx left its pull-down on at ss_cold and the loop ran at
80 uA, yet the ratio was 1 and the loop current passed its 1 uA floor. The held ratios were printed but
held by no row, and the benches loaded vbp with 64 units of 8/2 um where the drawn DAC has 10.6/2 um
units.

Fix:
- The start-up benches print the sense nodes sx and sy in the operating point and at the end, and rows
  hold them below 0.1 V. A start-up device left on pulls its sense node high, so these rows see it even
  where the ratio is 1.
- The held ratios are rows (0.95 to 1.05).
- The bias's own configuration runs every one of these rows at all four corners, not only at tt.
- vbp is loaded by one pfet of the 64 units' width (678.4/2 um) and 14.5 um of MIM: 6.84 pF at tt
  against the drawn DAC's 6.82 pF.
- The ramp deck integrates with Gear. With the trapezoidal rule ns rang by about 2 % at ff_cold_high, and
  the held ratio there read 1.077.

| corner | sx in the op / at the end (V) | sy in the op / at the end (V) | held ratio, core / loop |
|---|---|---|---|
| tt | 0.021 / 0.021 | 0.011 / 0.011 | 1.0000 / 1.0000 |
| ss_cold | 0.013 / 0.013 | 0.005 / 0.005 | 1.0000 / 1.0000 |
| ss_hot | 0.014 / 0.014 | 0.010 / 0.010 | 1.0000 / 1.0000 |
| ff_hot | 0.029 / 0.029 | 0.022 / 0.022 | 1.0000 / 1.0000 |

From `signoff run signoff/alrmix_bias.toml -j 2` (SIGNOFF PASS, DRC and LVS included). The whole-circuit
configuration prints the same figures at tt (`signoff sim signoff/alrmix.toml startup startup_held
--corner tt`). At the six crossings the worst sense node is sx at ff_cold_high, 0.041 V, and every held
ratio is 1.0000 (`signoff sim benches/crossings.toml startup startup_held --corner
ss_cold_low,ss_hot_low,ff_hot_low,ff_cold_high,sf_hot,fs_hot`).

## Loop stability

Cause: the threshold loop is closed around one capacitor (Cty, 0.2 pF on vty) and no bench showed its
margin. The other loops of the bias had not been listed either.

Fix: benches/stability.spice with meas/stability.py. The loops are cut inside the extracted netlist, at
the gates of every device of the cut, and Tian's two injections (1 V in series, 1 A into the driver side)
give the loop gain from 10 Hz to 100 GHz. The margin is read at each unity crossing, and a loop whose
gain stays below 1 counts as 180 degrees. The cuts are:

| loop | cut at | what closes it |
|---|---|---|
| threshold | MTB's gate (vty) | MTB, Rt and MTA, with the mirror MT1/MT2 |
| core | MN2's gates (ng) | the constant-gm core's positive loop through MP1/MP2 |
| gm_replica | MR's gates (vbg) | the replica's fingers and the cascode XMC |
| switch_replica | MW's gates (vlo) | the diode-connected switch replica on Rd |
| core_startup | MS3's gate (sx) | the core's start-up device |
| loop_startup | MS6's gate (sy) | the threshold loop's start-up device |

No compensation had to change. The threshold loop crosses unity at 32 to 49 MHz, below the hand estimate
of 160 MHz, with 78 degrees or more. The core's loop gain is 0.64 to 0.67 at DC and falls from there,
which is what keeps its on state stable. Both start-up loops stay below 2e-5 because their pull-downs
are off.

| corner | threshold (deg, at MHz) | gm_replica (deg, at MHz) | switch_replica (deg, at MHz) | core, core_startup, loop_startup | least |
|---|---|---|---|---|---|
| tt | 79.0 at 48.6 | 89.0 at 240 | 150.2 at 1.07 | 180 | 79.0 |
| ss_cold | 79.9 at 48.9 | 89.2 at 231 | 152.9 at 0.79 | 180 | 79.9 |
| ss_hot | 81.3 at 32.5 | 89.3 at 168 | 153.1 at 0.70 | 180 | 81.3 |
| ff_hot | 78.2 at 47.8 | 88.8 at 253 | 148.8 at 1.43 | 180 | 78.2 |

From `signoff sim signoff/alrmix.toml stability --corner tt,ss_cold,ss_hot,ff_hot -j 1`. The bias's own
configuration gives the same figures. At the crossings the least margin is 78.3 degrees (ff_cold_high),
from `signoff sim benches/crossings.toml stability --corner
ss_cold_low,ss_hot_low,ff_hot_low,ff_cold_high,sf_hot,fs_hot`.

## vlo headroom at the cold res-low crossing

Cause: the switch replica was fed from two constant-gm units and four units of the threshold loop. At ss,
-40 C, 1.62 V with res low the loop runs at 13.0 uA, 38 % above tt, because the resistor no longer skews
with the MOS. vlo sat at 1.395 V, 0.225 V under vdd against the 0.3 V that its PMOS feed needs.

Fix: the feed is now two loop units and a 22 kohm res_high_po (Rv) from vdd, about half each at tt. Only
half of the feed now carries the loop's excess at that crossing, and Rv gives less current as vlo rises
toward vdd. The constant-gm units left the PMOS mirror row, which stays interdigitated, and Rv joins the
resistor row in layout/alrmix_bias.tcl.

| corner | vdd - vlo (V) |
|---|---|
| tt | 0.498 |
| ss_cold | 0.337 |
| ss_hot | 0.389 |
| ff_hot | 0.659 |
| ss_cold_low (crossing) | 0.320 |
| fs_hot (crossing, least of the other five) | 0.369 |

The four corners are from `signoff run signoff/alrmix_bias.toml -j 2`, the crossings from the
crossings command above. Row vlo_headroom holds 0.3 V at the corners and at the crossings.

Power-up at tt is unchanged by the new feed: the gm gates are 0.042 mV from their operating point when
pre falls and the residual after the search is 1.29 mV, as in run K (`signoff sim signoff/alrmix.toml
powerup --corner tt -j 1`, after `make sar-cosim`). The other corners were not run again.

## Conversion at ss_cold with the gm drains at 0.38 V

The switch replica's source resistor Rd sets the gm drains, and at ss_cold they now sit at 0.385 V in the
conv bench's operating point, 35 mV above the 0.35 V floor (notes/bias-gm-drain-cold.md). We ran the
conversion bench there to see that the quad still switches with that margin.

| figure (ss_cold) | value | limit |
|---|---|---|
| conversion gain | 11.94 dB | >= 5 dB |
| IF common mode while converting | 1.097 V | >= 0.75 V |
| supply less the IF common mode | 0.523 V | >= 0.25 V |
| supply power | 3.31 mW | (the 5 mW row is at tt) |
| gm drains, vbg and vlo in the operating point | 0.385 V, 0.815 V, 1.283 V | |

From `signoff sim signoff/alrmix.toml conv --corner ss_cold -j 1`, with the core, bias, DAC and comparator
extracted and the coupling networks as schematics. The gain is the 11.94 dB that run G gave there before
the repairs.

## DAC bench fed from the bias

Cause: the DAC bench fed the units' diode the tt reference (14.6 uA) at every corner, where the bias gives
8.7 to 22.5 uA, so its per-corner steps were not the circuit's.

Fix: the bench now includes the bias generator, as its schematic (the DAC's configuration draws only the
DAC), and prints its reference current. Without mismatch
(`signoff sim signoff/alrmix_dac.toml dac --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2`):

| corner | reference current | LSB |
|---|---|---|
| tt | 14.19 uA | 2.81 mV |
| ss_cold | 8.68 uA | 1.89 mV |
| ss_hot | 14.12 uA | 3.31 mV |
| ff_hot | 22.55 uA | 3.97 mV |

The worst LSB stays under the 5.5 mV budget. `signoff run signoff/alrmix_dac.toml -j 2` ends SIGNOFF
PASS, with dac_dnl at 0.376 LSB, worst of 20 samples.
