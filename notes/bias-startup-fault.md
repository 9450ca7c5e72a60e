# Bias start-up fault that no row caught

With the start-up device XMS3 deleted from alrmix_bias, the startup bench still passed at tt and ss_cold
from both supply ramps (100 ns and 1 ms), so a planted fault that removes it failed nothing.

Cause: on a supply ramp the 2 pF vbp decoupling and the PMOS gate capacitance hold vbp behind vdd, which
turns the mirror on by itself, so every ramp case starts the core with or without the start-up path. The
zero-current state is a second solution of the core, but a ramp from 0 V never reaches it.

Fix: benches/startup_held.spice starts the bias block in that state with the supply already up. An `.ic`
holds vbp at vdd and ng and ns at ground for the transient's initial point and lets go at t = 0. Row
bias_alive_held holds the reference current 30 us later at 1 uA or more, and tests/faults/no_startup.patch
deletes XMS3 and names that row.

Reference current at the end of the held case (`signoff sim signoff/alrmix.toml startup_held --corner C`):

| corner | with XMS3 | without XMS3 (patch applied to a copy) |
|---|---|---|
| tt | 14.45 uA (ratio 1.018) | 1.6e-6 uA |
| ss_cold | 8.38 uA (ratio 0.966) | 1.8e-7 uA |
| ss_hot | 14.38 uA (ratio 1.019) | 1.3e-4 uA |
| ff_hot | 22.13 uA (ratio 0.981) | 7.7e-4 uA |

The ratio is the reference current over the on-state operating point. Without the start-up device the core
stays at leakage level for the whole 30 us at every corner, so the fault fails the row at all four.
