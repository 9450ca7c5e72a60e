# Comparator offset several times its budget

The worst trimmed residual of the first cut (9.39 mV at ss_cold) was the comparator's own trip point. Run
alone on the IF source impedance (850 ohm and 1 pF a side), the comparator's input-referred offset had a
sigma of 1.53 mV at a 0.75 V common mode and 3.39 mV at vdd - 0.35 V (1.27 V), at ss_cold over 30 samples
(`signoff sim signoff/alrmix.toml comp_offset --corner ss_cold`, benches/comp_offset.spice).

## Cause

Two parts add up, found by stepping one device's gate by 10 mV in a copy at ss_cold and 1.27 V:

- The latch NMOS (1 x 0.3 um) reaches the input divided by only about 4.5 (a 10 mV step moved the trip point
  by 2.2 mV). At a high common mode the pair discharges p and q fast, so little input signal is built up
  before the latch regenerates. The latch PMOS moved the trip point by 0.04 mV and the precharge devices by
  less, so they do not matter.
- The input pair (13 um2 a side) contributed about 2 mV at that common mode, more than the kit's A_VT of
  3.4 mV um predicts, because the pair runs at a large overdrive there.

Variants at ss_cold and 1.27 V, 16 samples each (sigma of the offset):

| input pair a side | latch NMOS a side | sigma |
|---|---|---|
| 4 x 6.5/0.5 | 1 x 1/0.3 (first cut, 30 samples) | 3.39 mV |
| 4 x 6.5/0.5 | 2 x 2.5/0.6, PMOS 2 x 2.5/0.6 | 2.15 mV |
| 4 x 6.5/0.5 | 4 x 2/0.5, PMOS 2 x 2/0.5 | 2.33 mV |
| 8 x 6.5/0.5 | 2 x 2.5/0.6 | 1.17 mV |
| 8 x 6.5/0.5 | 4 x 2.5/0.6 | 1.17 mV |

## Fix

The input pair is 8 fingers of 6.5 x 0.5 um a side (26 um2) and the latch NMOS 2 fingers of 2.5 x 0.6 um a
side. The latch PMOS stays 1 x 0.3 um. The comp bench at every corner and both ends of the IF window
(`signoff sim signoff/alrmix.toml comp --corner C`) gives no wrong decision, a decision time of 3.15 ns at
most (ss_cold, 1.27 V) and an idle current of 2.2 nA at most (ff_hot).

Row comp_offset holds the sigma of 30 samples at or below 1.5 mV at tt and ss_cold, at both ends of the IF
window. The offset is printed with its sign, since the statistic is the sigma about the mean.

## Still missed

`signoff sim signoff/alrmix.toml comp_offset --corner tt,ss_cold -j 2` on this sizing, 30 samples each:

| corner | 0.75 V | vdd - 0.35 V |
|---|---|---|
| tt | 0.90 mV | 1.92 mV (missed) |
| ss_cold | 0.90 mV | 1.36 mV |

At tt the upper end of the window is 1.45 V, a larger overdrive than at ss_cold, and the first and second
decision of a trial still disagreed in up to 3 of 12 trials there.

## Tail

The tail was 4/0.15 um. At 1/0.5 um it limits the pair's current at a high common mode, so p and q fall more
slowly and the input builds up more signal before the latch regenerates. Over 30 samples the sigma was then
0.89 to 1.04 mV at tt and ss_cold at both ends of the window (`signoff sim signoff/alrmix.toml comp_offset
--corner tt,ss_cold --samples 30`), and the slowest decision 7.26 ns (ss_cold, 0.75 V).

The window's upper end has since moved to vdd - 0.25 V (notes/if-window.md), where the sigma is 1.29 mV at tt
and 1.10 mV at ss_cold.
