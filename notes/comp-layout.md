# Comparator layout: decision time on the extracted cell

The drawn comparator (layout/alrmix_comp.tcl) passes DRC in KLayout and Magic and matches
ip/alrmix_comp.spice in LVS (55 devices, 7 ports). Every device is a one-finger unit with its own guard
ring, so the schematic's one instance a finger holds in the extraction too. The core is a left half and
its mirror image, and p/q, x/y and inp/inn cross the axis through twists.

## Decision time at ss_cold

The slowest decision rose from 6.89 ns on the schematic to 9.47 ns on the extracted cell, at ss_cold and
a 0.75 V common mode, which leaves 0.53 ns to the 10 ns bar.

| corner | schematic, 0.75 V | extracted, 0.75 V | schematic, vdd - 0.25 V | extracted, vdd - 0.25 V |
|---|---|---|---|---|
| tt | 4.95 ns | 6.84 ns | 4.15 ns | 4.92 ns |
| ss_cold | 6.89 ns | 9.47 ns | 5.31 ns | 6.08 ns |
| ss_hot | | 9.08 ns | | 7.93 ns |
| ff_hot | | 5.51 ns | | 4.21 ns |

Both are from `signoff sim signoff/alrmix.toml comp --corner C` (no mismatch), extracted, or with
`--schematic` on the schematic without its wire estimates. The extracted runs gave no wrong decision, and
the idle current was 1.3 nA at most (ff_hot).

### Cause

The wiring is far above the schematic's old estimates. Magic gives 29 fF on each of p and q (estimate
5 fF) and 15 fF on each of x and y (estimate 2 fF), of a 247 fF total:

- Each of p and q runs along the whole input-pair row on both halves (about 42 um of m2), and each finger's
  6.5 um drain strip lies beside its source strip and its own guard ring. p couples 10 to 11 fF to vss and
  9 fF to the tail.
- x and y couple 4 fF to each other, mostly inside the latch units (gate of one side beside the drain of
  the other) and at the twist.

The lower common mode is hit hardest, because the pair's small overdrive current must discharge the added
capacitance on p and q before the latch turns on.

### What was tried

Spacing the p/q tracks and the x/y tracks one slot apart cut the p-q coupling from 3.4 to 2.4 fF, but p
fell only from 29.0 to 28.7 fF and x rose from 15.0 to 15.6 fF. It was not kept. A shorter p/q run needs
the input pair in two rows instead of one, which is left for a later pass.

## Symmetry

The extraction holds p and q within 0.16 fF (29.03 and 29.19 fF) and x and y within 0.1 fF. What is left
comes from the tail unit on the axis, whose source and drain strips cannot both be mirrored, and from the
twist under it.

## Offset

`signoff sim signoff/alrmix.toml comp_offset --corner tt,ss_cold --samples 30`, extracted, sigma of 30
samples:

| corner | 0.75 V | vdd - 0.25 V |
|---|---|---|
| tt | 0.92 mV | 1.46 mV |
| ss_cold | 0.91 mV | 1.26 mV |

The mean offset was -0.24 mV at 0.75 V and -0.03 to -0.11 mV at vdd - 0.25 V. The schematic, run the
same way at tt and vdd - 0.25 V (`--schematic --at cmsel=1`), gave 1.49 mV, so the layout does not widen
the spread. The samples of the two runs do not pair up, since the devices are renumbered in the
extraction. The margin of 0.04 mV at tt and vdd - 0.25 V is thinner than the spread of a 30-sample sigma
(about 13 %), so another draw of samples can miss the bar, on the schematic as well as on the layout.
