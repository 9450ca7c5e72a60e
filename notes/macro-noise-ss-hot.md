# Macro noise figure at ss_hot

The noise bench on the flat extraction of the drawn macro gave 20.19 dB at ss_hot (ss, 1.62 V, 105 C,
res and cap high) against the specification's 20 dB, where the leaves extracted under the schematic top
gave 19.97 dB. The gain from the source EMF was 8.43 dB on the macro and 8.67 dB on the leaves, and the
held-state output noise was the same (33.82 against 33.86 nV/rtHz). The macro's configuration carried
only the gain row, so no run saw it. It now runs the noise bench as the row macro_nf, and `make
macro-nf-hot` records the hot crossings beside it (runs/macro-nf-hot.txt). Before the fix those gave
20.00 dB at ss, 1.98 V, 19.95 dB at ff, 1.62 V and 19.96 dB at tt, 1.62 V, all at 105 C.

## Where the gain went

We took copies of the macro's extracted netlist at ss_hot, set the capacitances that the macro adds to
the leaves' back to the leaves' values one group at a time, and ran the noise deck in ngspice with
signoff's start-up file:

| change to the macro's netlist | LO peak at the gates | gain from the EMF | estimate |
|---|---|---|---|
| none | 0.262 V | 8.43 dB | 20.19 dB |
| switch-gate lines as in the leaves (glp to vss, to gln, to the comparator) | 0.266 V | 8.45 dB | 20.18 dB |
| IF lines as in the leaves | 0.262 V | 8.43 dB | 20.19 dB |
| 34 fF from each gm gate to vdd taken out | 0.262 V | 8.58 dB | 20.05 dB |
| gates, RF pads and switch-gate lines as in the leaves | 0.266 V | 8.62 dB | 20.01 dB |

The vdd ring on m5 ran over the RF leaf's m4 gate sheets, along the south edge and the outer columns,
and put 34 fF from each gate to vdd. The RF voltage at the gates is set by the bond wire, the pads and
all the capacitance on the pads and gates, which lies above the value that would peak it, so every
femtofarad there costs about 0.0045 dB of gain at ss_hot. The LO at the quad is not the lever there: a
tenth more LO moved the estimate by less than 0.1 dB. The last 0.05 dB was not traced. One difference
seen is that the flat extraction gives gp 5.8 um2 more diffusion area than the leaves' extractions,
the area of the five pre switches' gate-side drains, counted once more on a bank unit.

A per-device .noise breakdown at ss_hot (the macro, first held state) puts 94 % of the output noise
in the gm pair (its flicker noise 64 % of the total), 4 % in the resistors and 1 % in the DAC.

## Attempts

1. Rings clear of the gate sheets. The outline grew from 256 x 294.5 to 262 x 296.5 um (77,683 um2),
   6 um wider and 2 um lower, so the rings pass 1.2 um outside the sheets. The DAC's vss stack, which
   had landed on the old ring, now reaches the vss ring on m4 under the vdd ring. gp to vdd fell from 34
   to 6 fF, and the estimate at ss_hot to 20.07 dB (gain from the EMF 8.55 dB), 18.77 dB at tt. The
   transistors' IIP3 at tt on the macro was -3.06 dBm against -3.04 dBm. This is kept, but the leaves
   alone leave only 0.03 dB, so it could not close the row.
2. More LO at the quad, with the rings clear: Cs of 0.32 pF (LO 0.291 V at the gates) gave 20.01 dB at
   ss_hot and Cs of 0.25 pF (0.308 V) 19.97 dB. The transistors' IIP3 at tt on the macro fell to
   -3.24 dBm with 0.32 pF, 0.2 dB below the macro's, so Cs stays at 0.46 pF.
3. A smaller gate shunt Cg, with the rings clear. The estimate at ss_hot was 19.97, 19.92, 19.86, 19.77
   and 19.68 dB for 11.5, 11.3, 11, 10.5 and 10 um squares, against 20.07 dB for 12 um. The transistors'
   IIP3 on the macro was -3.04, -3.04, -3.09 and -3.25 dBm at tt for 11.5, 11.3, 11 and 10 um (-3.06 dBm
   for 12 um), and -4.75, -4.75 and -4.77 dBm at ss_cold for 11.5, 11.3 and 11 um (-4.66 dBm for 12 um).
   The edited copies and the drawn circuit differ by up to 0.04 dB (11.3 um at tt: -3.04 dBm on the copy,
   -3.08 dBm drawn). 0.6 pF bought no IIP3 over 0.29 pF either (notes/linearity-headroom.md).

Attempts 2 and 3 ran on copies of the extracted netlist with the device sizes edited.

## Fix

The rings run clear of the gate sheets, and Cg is an 11.3 um square (0.26 pF a side) instead of 12 um
(0.29 pF). `signoff run signoff/alrmix_macro.toml` (alone, and again in the clean-clone CI run Y) gives the estimate 18.63 dB at tt, 18.10 dB at
ss_cold, 19.92 dB at ss_hot and 19.36 dB at ff_hot, with the gain at the pads 9.90, 11.46, 8.53 and
8.16 dB. The hot crossings give 19.73 dB (ss, 1.98 V), 19.72 dB (ff, 1.62 V) and 19.71 dB (tt,
1.62 V), runs/macro-nf-hot.txt.

The transistors' two-tone IIP3 before and after, in dBm of available source power. Before is commit
194f5bd in a separate work tree (`signoff sim` of make's build/macro-figures.toml and build/iip3.toml
iip3 benches at ss_cold, ss_hot and ff_hot; tt from runs/macro-figures.txt of that commit). After is
`make iip3` (runs/iip3.txt), `make macro-figures` (runs/macro-figures.txt) and `signoff sim
build/macro-figures.toml iip3` at the other three corners.

| corner | macro, before | macro, after | leaves, before | leaves, after |
|---|---|---|---|---|
| tt | -3.04 | -3.08 | -3.12 | -3.15 |
| ss_cold | -4.58 | -4.76 | -4.82 | -4.90 |
| ss_hot | -2.93 | -3.12 | -3.15 | -3.21 |
| ff_hot | -2.87 | -2.88 | -2.86 | -2.91 |

On the leaves, where only Cg changed, IIP3 fell by 0.03 to 0.07 dB. On the macro it fell by 0.19 dB at
ss_cold and ss_hot, about 0.12 dB of that with the rings' 28 fF a gate: that capacitance had bought the
macro its IIP3 over the leaves' in the same way as it cost the gain. The gain from the EMF rose by 0.28
dB at both corners. We keep both changes: the rings are the wiring fault itself, and Cg alone moves
every corner of the leaves by less than a tenth of a dB.

## Failures on the way

- The first redraw with the wider outline failed LVS (vdd and vss shorted) and DRC (m5 spacing) at the
  DAC's lower left corner. The DAC's vss reached the old vss ring through a via stack to m5 at a fixed
  leaf coordinate, and the moved vdd ring now lay over that point. Fix: the stack stops at m4, and an m4
  strap runs under the vdd ring to a via4 on the vss ring.
- Once the macro's configuration carried the noise bench, `make macro-figures` stopped with a signoff
  error: its generated configuration added a second bench named noise to the one it includes. Fix: it
  adds only the iip3 bench and takes the noise bench from signoff/alrmix_macro.toml.
