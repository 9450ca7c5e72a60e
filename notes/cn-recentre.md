# Neutralizing capacitor re-centred on the drawn core

The schematic's Cn (cap_mim_m3_1, 3.25 x 3.25 um) nulls the schematic's own gate-drain capacitance.
Drawn, the core adds wiring capacitance between each gate and both drains, and the null moved: the
first clean layout gave an isolation improvement of 33.3 dB (`signoff run signoff/alrmix_core.toml`,
tt, extracted core against its extracted bare twin).

Capacitances between the ports in `signoff extract signoff/alrmix_core.toml` (wiring only, fF):

| pair | core | bare twin |
|---|---|---|
| gp to dp (own side) | 3.74 | 3.24 |
| gp to dn (cross) | 4.23 | 1.86 |
| gn to dn (own side) | 3.52 | 3.27 |
| gn to dp (cross) | 1.97 | 1.97 |

The bare twin's own-side coupling exceeds its cross coupling by about 1.3 fF a side. The gate buses
run above the rows and the drain buses over the fingers, at the same distance from both, so most of
the own-side excess comes from the fingers themselves. The capacitors' routes add cross coupling of
their own (gp to dn rises from 1.86 to 4.23 fF), which acts as part of Cn.

We swept Cn's side in layout/alrmix_core.tcl and ip/alrmix_core.spice together (same command):

| side (um) | 3.15 | 3.20 | 3.25 | 3.28 | 3.29 | 3.30 | 3.31 | 3.32 | 3.35 | 3.40 | 3.45 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| improvement (dB) | 22.2 | 26.0 | 33.3 | 47.0 | 57.6 | 43.0 | 37.8 | 34.6 | 28.8 | 23.7 | 20.4 |

Cn is now 3.29 x 3.29 um. The row asks for 10 dB, so a shift of about 0.15 um in the side, or
several fF of extra routing on one side, still passes.

## After the signal path was resized

The gm pair grew to 40 fingers of 3.5 x 0.35 um a side and the quad to 8 fingers a device, so the
drawn Cgd and routing changed and the sweep was repeated (same command, sides in um):

| side | 3.85 | 3.90 | 3.93 | 3.96 | 3.99 | 4.02 | 4.05 | 4.06 | 4.07 | 4.09 | 4.12 | 4.15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| improvement (dB) | 20.9 | 23.3 | 25.2 | 27.7 | 31.3 | 37.4 | 65.2 | 45.8 | 40.2 | 34.3 | 29.5 | 26.4 |

Cn is now 4.05 x 4.05 um; the schematic's own null was at 3.96 um. With the plate routes then
sized from Cn's side, the final layout gives 69.3 dB. The extracted wiring capacitance (fF):

| pair | core | bare twin |
|---|---|---|
| gp to dp | 5.54 | 4.97 |
| gp to dn | 5.22 | 2.26 |
| gn to dn | 5.36 | 5.05 |
| gn to dp | 2.77 | 0.51 |

## Mirror-symmetric redraw

The drawing above gave each half of the core a different load, because every p and n net ran on a
track at its own height with its own neighbours. `signoff extract signoff/alrmix_core.toml
alrmix_core` on that drawing (wiring only, fF):

| pair | one half | its mirror |
|---|---|---|
| gp to dn, gn to dp (opposite drain) | 5.22 | 2.77 |
| gp to dp, gn to dn (own drain) | 5.54 | 5.36 |
| dp, dn to vss | 40.5 | 34.5 |
| gp, gn to vss | 16.2 | 22.7 |
| dp to ifn, dn to ifp | 8.7 | 12.5 |
| glp to ifn, gln to ifp | 2.82 | 0.95 |
| glp, gln to vss | 7.6 | 13.7 |

layout/alrmix_core.tcl now draws the left half and then the same shapes with x negated, generator
cells included (placed flipped). The mirror takes gp to gn, dp to dn and ifp to ifn, and maps glp and
gln each onto itself. A mirror that also swapped the LO pair cannot exist: swapping all four pairs
turns M3 (ifp, glp, dp) into (ifn, gln, dn), which is not a quad device. So M3 faces M6 and M4
faces M5, and the LO pair is balanced by a twist instead. Each half of the quad row is an inner and an
outer zone, and glp runs next to the ring in the inner zones and next to the vss track in the outer
ones, gln the other way round. Both zones are the same length, and each holds as many glp gates as
gln gates.

The arrangements:

- gm row, from left to right: dummy, B A A B | A B B A, dummy (A is 10 fingers of M1, B of M2). Both
  centroids sit on the axis.
- Quad row, left half from the axis outward: a b c d d c b a in each zone (a to d are M3 to M6), with
  the mirror image on the right, so all four devices have their centroid on the axis. Dummies are
  placed at the ends.
- Loads: dummy, p, n | p, n, dummy, in two series segments of load_l / 2 each. The p segments are
  interdigitated with the n segments, because the mirror image of a p segment is an n segment.
- Cn: Cnp is placed beyond the left gm dummy, between gp and dn, and Cnn is its mirror image.

A p net cannot cross the axis in a mirror image without meeting its n partner, so the halves differ
only in six twists. The gate, drain, IF and load mid-point pairs each swap tracks once at the axis,
and the LO pair swaps at both zone boundaries. In each twist, one net stays on m2 and the other hops to
m3 for about 2 um. At the two LO twists, glp hops at one and gln at the other. An XOR of the GDS
against its own mirror image in KLayout finds only these twists and the port labels.

After the redraw (same command, Cn at 4.07 um, load_l = 7.5 um):

| pair | one half | its mirror |
|---|---|---|
| gp to dn, gn to dp (opposite drain) | 3.13 | 3.12 |
| gp to dp, gn to dn (own drain) | 4.92 | 4.98 |
| dp, dn to vss | 37.71 | 37.88 |
| gp, gn to vss | 17.00 | 17.11 |
| dp to ifn, dn to ifp | 8.73 | 8.72 |
| glp to ifn, gln to ifp | 1.46 | 1.41 |
| glp, gln to vss | 10.65 | 10.55 |
| dp to ifp, dn to ifn | 11.08 | 11.09 |
| ifp, ifn to vss | 11.58 | 11.72 |

Every pair of the ten ports now matches its mirror pair within 0.3 fF or 5 %, whichever is
larger. The largest difference is 0.17 fF (dp and dn to vss). The bare twin's wiring gives gp to dp
4.89 fF against 1.14 fF to dn, so the drawn own-side excess Cn must cancel is now about 3.8 fF a
side. The routes to Cn add about 2 fF of cross coupling.

We swept Cn's side again in layout/alrmix_core.tcl and ip/alrmix_core.spice together. Cn sits at a
fixed place with room for a 5 um side, so its routes do not move during the sweep. Improvement at
tt from `signoff run signoff/alrmix_core.toml` (row core_isolation, dB):

| side (um) | 3.85 | 3.95 | 4.00 | 4.03 | 4.04 | 4.05 | 4.06 | 4.07 | 4.08 | 4.10 | 4.15 | 4.20 | 4.30 | 4.40 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| improvement (dB) | 19.9 | 25.1 | 29.6 | 34.3 | 36.7 | 40.1 | 45.5 | 63.4 | 47.8 | 37.5 | 28.6 | 24.3 | 19.2 | 16.0 |

The sweep was repeated with load_l = 6.5 um in the script and in XRloadp and XRloadn (same command):

| side (um) | 4.00 | 4.04 | 4.06 | 4.07 | 4.08 | 4.10 | 4.15 |
|---|---|---|---|---|---|---|---|
| improvement (dB) | 29.7 | 36.8 | 45.7 | 64.3 | 47.7 | 37.4 | 28.6 |

Cn is now 4.07 x 4.07 um, which gives 63.4 dB (`signoff run signoff/alrmix_core.toml` ends SIGNOFF
PASS). Left at 4.05 um, the redrawn core would give 40.1 dB. The null stays at 4.07 um with the
loads at 6.5 um, so the load length can be set after the bias redesign without moving Cn.
`signoff sim signoff/alrmix.toml iso --corner tt` gives the same 63.38 dB. With load_l at 5, 6.5,
7.5, 8.3 and 10 um, the core passes DRC and LVS and keeps the mirror match.

## After the bias change

The threshold-referenced bias raised the pair's current at tt from about 1.4 to 2.0 mA, so its
gate-drain capacitance moved, and the loads became two halves of 3.5 um (notes/bias-threshold-loop.md).
At 4.07 um the improvement fell to 43.3 dB. The same sweep (sides in um, dB):

| side | 4.00 | 4.04 | 4.07 | 4.08 | 4.09 | 4.10 | 4.14 |
|---|---|---|---|---|---|---|---|
| improvement (dB) | 28.2 | 33.7 | 43.3 | 53.0 | 52.3 | 43.0 | 31.8 |

Cn is now 4.08 x 4.08 um. The null lies between two steps of the 5 nm grid, so the peak reads about
53 dB instead of the 60 dB seen before.
