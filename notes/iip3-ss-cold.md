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

Not fixed yet. A fix is a circuit change (the bias's temperature behaviour or the pair's overdrive),
and the row stays open until one is made.
