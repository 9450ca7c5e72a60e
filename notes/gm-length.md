# gm device length (DR2)

At L = 0.15 um the kit's nfet_01v8 flicker noise swamps the channel noise over the 1 to 15 MHz IF, and a
held switch passes the gm drain noise straight to the loads. We compared three lengths, each with the finger
count of 3 um that carries 0.7 mA a side at gm/ID 13, with Cn scaled to the pair's width and the bias
replica at the same length and current density.

## DC sweep of the pair (tt)

One 3 um finger swept with its drain at 0.45 V (benches/gm_sweep.spice, meas/pair.py, `make dr2`). Gain is
(2/pi)·gm·RL with RL = 850 ohm. fT is gm over 2·pi·Cgg, with Cgg from an AC run at the bias point. IIP3 is
the pseudo-differential pair's memoryless third-order intercept from a fifth-order fit of the DC curve,
in available power from 100 ohm differential, so it omits the quad and all dynamics.

| L (um) | fingers a side | gm (mS) | gain (dB) | fT (GHz) | IIP3 (dBm) |
|---|---|---|---|---|---|
| 0.3 | 32.6 | 9.1 | 13.8 | 7.2 | 11.7 |
| 0.4 | 43.8 | 9.1 | 13.8 | 4.2 | 15.3 |
| 0.5 | 54.7 | 9.1 | 13.8 | 2.8 | 10.0 |

## Noise bench (estimate)

The noise bench (benches/noise.spice) on generated variants of alrmix_gm and alrmix_bias
(benches/dr2_variants.py, `make dr2`), with 32, 44 and 55 fingers. The figure is the SSB noise-figure
estimate from .noise with the quad held in each state, and G is the transient gain from the source EMF.
Each variant's gm replica keeps the block's three fingers at the variant's length and one gm finger's
current, with its feed and cascode scaled to match (the first version of the generator assumed four
replica fingers, which against the present block over-biases the 0.4 and 0.5 um variants by about a
third; these runs replace the figures it gave). Figures from `make dr2`
on the present bias block, 2026-12-23.

| L (um) | NF tt (dB) | NF ss_hot (dB) | G tt (dB) | G ss_hot (dB) |
|---|---|---|---|---|
| 0.3 | 18.17 | 20.35 | 13.86 | 11.79 |
| 0.4 | 17.01 | 19.99 | 13.64 | 11.01 |
| 0.5 | 16.59 | 20.13 | 12.99 | 10.05 |

A noise breakdown at ss_hot with L = 0.3 um (per-device .noise contributions, quad held) puts 72 % of the
output noise power in the gm pair's flicker noise and 24 % in its channel noise. The DAC gives 1 %, and the
loads, quad, bias and comparator less than that.

## Choice

L = 0.3 um. Longer devices lower the typical estimate, but at ss_hot they lose nearly as much gain to the
larger gate capacitance as they save in flicker noise: the worst corner moves from 20.35 dB only to
19.99 dB (L = 0.4 um) and 20.13 dB (L = 0.5 um): 0.01 dB inside the row at L = 0.4, bought with fT. L = 0.4 um
keeps fT just above 4 GHz and L = 0.5 um fails it. The 20 dB row is missed at ss_hot by 0.35 dB (20.35 dB, here and in the CI run) and stays in
signoff/pending with that figure. The quad's headroom at ss_hot costs 2 dB of gain there (IF common mode
0.95 V), and that gain is where the corner should be closed.

## Later change

Once the quad's headroom was restored (notes/linearity-headroom.md), gain at ss_hot no longer hid the area
gain, and the pair became 40 x 3.5/0.35 um a side (49 um2, 1.7x the area above) at the same 0.7 mA. The
noise-figure estimate is now 17.17 dB at tt and 18.29 dB at ss_hot (noise bench, schematic). The tables above
are from the first cut's core and were not rerun (`make dr2` now generates its variants from alrmix_core).
