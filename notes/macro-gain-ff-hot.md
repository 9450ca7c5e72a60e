# Macro gain at ff_hot

The first extracted macro missed the macro_gain row at ff_hot (ff, 1.98 V, 105 C, res and cap low) with
7.91 dB against 8 dB. The other corners held it: 9.64 dB at tt, 11.20 dB at ss_cold and 8.27 dB at
ss_hot (`signoff sim signoff/alrmix_macro.toml conv`).

## Cause

At the bank's landing the gain at ff_hot was 8.03 dB, with the coupling networks as schematics (run U).
Taken one step at a time at ff_hot (`signoff sim ... conv --corner ff_hot` on copies of the whole-circuit
configuration):

| circuit | gain at ff_hot |
|---|---|
| coupling networks as schematics (run U) | 8.03 dB |
| LO leaf extracted, RF leaf as schematic | 8.01 dB |
| RF leaf extracted, LO leaf as schematic | 7.98 dB |
| both leaves extracted, schematic top | 7.97 dB |
| extracted macro | 7.91 dB |

The RF leaf costs 0.05 dB and the top-level wiring 0.05 dB. The switch-gate lines take 1.8 % of the LO
at the quad (0.525 V against 0.535 V peak to peak at glp), and the rest is capacitance on the gates.

## What did not help enough

A smaller Cs raises the LO at the quad. With Cs at 0.40 pF the gain at ff_hot was 7.97 dB, and with
0.36 pF (6.5 % more LO) 8.00 dB, at the cost of more LO at ss_hot, where the Cs comment warns of triode.
At ff_hot the quad is already switched hard, so the LO amplitude is not the lever. Cs stays at 0.46 pF.

## Fix

The loads were sized to keep the gain above 8 dB at ss_hot and ff_hot. They are now two series halves of
3.65 um instead of 3.5 um a side, 549 ohm in all at tt by the kit's model instead of 532 ohm. On the
extracted macro the gain is 9.87 dB at tt, 11.43 dB at ss_cold, 8.51 dB at ss_hot and 8.12 dB at ff_hot.
The IF common mode falls by 15 mV, to 1.08 V at ss_cold against the comparator window's 0.75 V.

The DAC bench models the core's loads with its own copy of the four resistors. That copy kept the 3.5 um
halves through run W, so the DAC's row ran on the old loads there. It now follows the core. The row
depends on step ratios, and its figure stayed at 0.376 LSB (`signoff run signoff/alrmix_dac.toml`).
