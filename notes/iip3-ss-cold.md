# IIP3 at ss_cold

The specification's IIP3 row (at least -6 dBm, every corner, model) was missed at ss_cold with the
constant-gm bias, on the circuits of b96c36e. The model bench gave -8.91 dBm there (`signoff sim
signoff/alrmix.toml model --corner ss_cold`), and the transistor two-tone bench at 2.450 and 2.451 GHz
gave -9.39 dBm (`signoff sim build/iip3.toml iip3 --corner ss_cold`, the configuration that `make iip3`
writes, extracted core). The model followed the transistors there, so the shortfall was the circuit's.
The last section gives the fix.

| corner | k3 (1/V^2) | gm (mS) | net load current (mA) | IIP3, model (dBm) |
|---|---|---|---|---|
| tt | 4.07 | 10.1 | 1.25 | -4.65 |
| ss_cold | 10.8 | 8.1 | 0.76 | -8.91 |

The fit places the loss in the pair's third-order term referred to its gates, 2.6 times that at tt.
The constant-gm bias lowers the current at -40 C with high resistors, so the pair runs at a higher gm/ID
and nearer weak inversion, where its cubic term is larger. ss_cold was not among the corners of the
earlier IIP3 record (tt, ss_hot, ff_hot), so this was not seen before the model ran at every corner.

## Attempts

Each attempt changed a copy of the circuit and ran the model bench, whose IIP3 follows the transistors'
two-tone within 0.5 dB at every corner where both ran. The ss_cold runs used the schematic core
(`signoff sim signoff/alrmix.toml model --corner ss_cold --schematic`), so the baseline is given on the
same netlist; the other runs name their own.

| circuit | IIP3 ss_cold (dBm) | gain ss_cold (dB) | also seen |
|---|---|---|---|
| as built: gm replica fed 52 units | -8.42 | 9.08 | |
| feed 65 units (1.25x) | -6.95 | 10.61 | |
| feed 78 units (1.5x) | -5.53 | 11.80 | ss_hot, extracted: IIP3 -11.13 dBm; IF common mode 0.79 V. ss_hot_low crossing: IF common mode 0.54 V and -1.99 dB of gain. tt: 4.32 mW |
| feed 104 units (2x) | -7.27 | 13.49 | IF common mode 1.05 V at ss_cold: the output headroom now limits; over 5 mW at tt |
| pair of 20 fingers a side, replica of 3, same current | -5.47 | 7.69 | ss_hot, schematic: IIP3 -1.23 dBm, nf 19.89 dB against the 20 dB row before the layout's loss |

The pair's current and its overdrive pull two corners apart. ss_cold needs about 1.4 times the
current, or twice the current density, to reach -6 dBm. ss_hot, and more so its res-low crossing, has no
headroom for a larger drop across the loads, and the constant-gm bias gives the hot corners the largest
drop. A narrower pair at the same current meets both IIP3 corners but leaves the noise-figure estimate at
ss_hot within 0.1 dB of its row on the schematic, which the drawn core's usual 0.3 to 0.5 dB would
break. A bias whose pair overdrive depends less on temperature and sheet resistance (a replica held at
constant overdrive in place of constant gm, with the load drop held by its own reference) is the next
step. The row then stayed open with its best figure, -8.91 dBm on the extracted core at ss_cold.

## The fix: a threshold-referenced share of the bias

The pair's current must rise at cold against constant gm, with the loads sized so the drop still fits
hot. The gm replica and the switch replica are now fed mostly from a loop whose current is Vgs/Rt of a
long lvt device, nearly the same at tt, ss_cold and ff_hot (notes/bias-threshold-loop.md). The mix of
the two feeds, the load length and the gm drain voltage were then chosen on the model bench at ss_cold,
whose IIP3 followed the transistors' two-tone to within 0.01 dB where both ran (-4.35 dBm each, 13 loop
units, 7 um loads).

Each attempt is a copy of the circuit run with `signoff sim signoff/alrmix.toml model --corner C`, with
`--schematic` for the first group. "loop" and "cgm" count the gm replica's feed units from the threshold
loop (9.4 uA each at tt) and from the constant-gm mirror (2 uA each). The first group kept the lvt diode
under the switch replica; "resistor" is the res_high_po that replaced it. The extracted runs use the
mirror-image core (notes/cn-recentre.md) with its loads drawn as two halves.

| feed (loop + cgm) | loads | gm drain bias | core | IIP3 ss_cold (dBm) | IF common mode ss_cold (V) | also seen |
|---|---|---|---|---|---|---|
| 11 + 12 | 7.8 um | lvt diode | schematic | -4.11 | 1.20 | ss_hot -2.25 dBm, gain 8.87 dB |
| 13 + 8 | 7.8 um | lvt diode | schematic | -4.68 | 1.14 | gain 10.58 dB tt, 9.29 dB ss_hot; 4.08 mW at tt |
| 13 + 8 | 6.9 um | lvt diode | schematic | -3.80 | 1.19 | |
| 11 + 12 | 6.9 um | lvt diode | schematic | -3.60 | 1.24 | |
| 13 + 8 | 7.8 um | lvt diode of twice the width | schematic | -4.43 | 1.14 | drains 0.56 V |
| 13 + 8 | 7.8 um | resistor | schematic | -3.75 | 1.14 | drains 0.45 V; ss_hot -2.17 dBm, gain 9.28 dB |
| 13 + 8 | 7.3 um | resistor | schematic | -3.53 | 1.17 | ss_hot -2.04 dBm, gain 8.83 dB |
| 13 + 8 | 7.8 um | resistor | extracted | -4.93 | 1.08 | tt -3.46, ss_hot -3.36 dBm; gain 12.57, 11.07, 9.70 dB at ss_cold, tt, ss_hot |
| 11 + 12 | 7.8 um | resistor | extracted | -4.94 | | |
| 11 + 12 | 7.3 um | resistor | extracted | -4.80 | | ss_hot -3.30 dBm, gain 8.89 dB |
| 13 + 8 | 7.0 um | resistor | extracted | -4.35 | | transistors -4.35 dBm (iip3 bench); ss_hot -3.00 dBm, gain 9.08 dB |
| 13 + 8 | 6.5 um | resistor | extracted | -4.15 | 1.15 | gain 8.64 dB ss_hot, 8.45 dB ff_hot |
| 15 + 6 | 7.0 um | resistor | extracted | -4.88 | 1.06 | |
| 13 + 8 | 7.0 um | resistor at 0.41 V | extracted | -4.19 | 1.12 | drains 0.41 V at ss_cold, about 0.37 V at sf_hot |
| 15 + 4 | 6.5 um | resistor | extracted | -4.38 | 1.09 | |
| 9 + 20 | 7.0 um | resistor | extracted | -5.31 | 1.21 | pair 1.47 mA at ss_cold; ss_hot -3.28 dBm, gain 8.61 dB |
| 9 + 20 | 7.5 um | resistor | extracted | -5.40 | 1.19 | ss_hot -3.42 dBm, gain 9.01 dB |

Two limits meet at ss_cold. Below about 1.6 mA the pair's own cubic term sets IIP3 (9 + 20). Above it
the IF common mode does: with 15 loop units the drop pushed the IF down to 1.06 V and IIP3 fell back to
-4.9 dBm, and every 50 mV of IF common mode there was worth about 0.5 dB. Lowering the gm drains, which
the resistor did from 0.58 to 0.45 V at ss_cold, gave the quad the same headroom without a shorter load.
The shortest loads (6.5 um) cost gain at ss_hot and ff_hot, where the pair's current is lowest against
the load, and the 8 dB target left 0.45 dB there.

Chosen: 13 loop units and 8 constant-gm units, 7 um loads, the resistor at 0.45 V. The row is met at
every corner with 1.6 dB of margin on the model (signoff run, notes/bias-threshold-loop.md), and
`make iip3` records the transistors beside the model at the four corners (runs/iip3.txt).
