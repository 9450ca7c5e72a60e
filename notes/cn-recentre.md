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
