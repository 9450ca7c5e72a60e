# IIP3 at ss_cold

The specification's IIP3 row (at least -6 dBm, every corner, model) is missed at ss_cold. The model
bench gives -8.91 dBm there (`signoff sim signoff/alrmix.toml model --corner ss_cold`), and the
transistor two-tone bench at 2.450 and 2.451 GHz gives -9.39 dBm (`signoff sim build/iip3.toml iip3
--corner ss_cold`, the configuration that `make iip3` writes, extracted core). The model follows the
transistors there, so the shortfall is the circuit's.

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
step. The row stays open with its best figure, -8.91 dBm on the extracted core at ss_cold.
