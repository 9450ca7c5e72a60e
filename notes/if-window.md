# IF common mode above the comparator window at ss_cold

The comparator was benched at two common modes, 0.75 V and vdd - 0.35 V. After the loads were cut to 640 ohm
and vlo was referred to an lvt diode, the IF sat above the upper one at ss_cold (1.35 V at rest, vdd - 0.27 V)
and nothing held it there. The trim rows at ss_cold passed, so the comparator did decide at that common mode,
but no comparator row covered it.

## Cause

Under constant-gm bias the load drop goes as 1/(mu·R), so it is smallest cold with res high. With the LO
running (conv, code 32, extracted core) the IF common mode is:

| corner | IF common mode (V) | vdd less IF common mode (V) |
|---|---|---|
| tt | 1.337 | 0.463 |
| ss_cold | 1.302 | 0.318 |
| ss_hot | 1.084 | 0.536 |
| ff_hot | 1.328 | 0.652 |
| ss, -40 C, 1.62 V, res low | 1.225 | 0.395 |
| ss, 105 C, 1.62 V, res low | 0.903 | 0.717 |
| ff, 105 C, 1.62 V, res low | 1.052 | 0.568 |
| ff, -40 C, 1.98 V, res high | 1.642 | 0.338 |
| sf, 105 C, 1.62 V | 1.075 | 0.545 |
| fs, 105 C, 1.62 V | 1.077 | 0.543 |

(`signoff sim signoff/alrmix.toml conv --corner tt,ss_cold,ss_hot,ff_hot` and `signoff sim
benches/crossings.toml conv` at the six crossings, on the circuits of 6cfe648; the later bias change moved
them by less than 1 mV, see run A in the README and runs/crossings.txt.) The top end of the spread, 0.32 V below the supply, is
30 mV above the old window.

## Fix

The window's upper end is now vdd - 0.25 V, which leaves 68 mV of margin at ss_cold and 88 mV at the cold
res-high crossing. Two project rows on the conv bench keep the IF inside it at every corner: if_window_low
(IF common mode at least 0.75 V) and if_window_high (supply less IF common mode at least 0.25 V).

At the new upper end, with the circuit unchanged:

- comp at every corner: no wrong decision, decision 3.4 to 6.4 ns (7.26 ns at the 0.75 V end, ss_cold);
- comp_offset, 30 samples: sigma 1.29 mV at tt and 1.10 mV at ss_cold
  (`signoff sim signoff/alrmix.toml comp_offset --corner tt,ss_cold --at cmsel=1 --samples 30`).

A first try at vdd - 0.2 V gave 1.59 mV at tt, over the 1.5 mV bar: at 1.6 V the pair reaches triode early
in the evaluation and the latch's own mismatch shows more. Only these two ends were run.

The DAC's PMOS sources share the same 0.32 V at ss_cold with their switches, so its LSB is smallest there.
The trim_range row at ss_cold holds the range against that.
