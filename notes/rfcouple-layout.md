# RF coupling layout

layout/alrmix_rfcouple.tcl draws alrmix_rfcouple as a p half (x < 0) and its mirror image about x = 0.
Each half is a 4 x 3 array of 30 um slots. Eleven slots hold the Cc units on one merged m3 bottom plate
(rfp), and one m4 sheet joins their top plates (gp), so the plate with the substrate capacitance sits on
the pad as R21 asks. The outer slot on the north side holds Cg, Rb and the five pre switches, with the
pre (vbg in the n half) and vss pins above them. The m4 gate sheet rises to the gp pin, and a tab of the
plate reaches the RF edge. Three m2 tracks (vss, pre, vbg) run across the axis along the north edge.

Rb is eleven 20 um segments of res_high_po_0p35 in series, joined alternately at the bottom and the top,
which LVS merges into the schematic's one 220 um device. The switches are one guard-ringed unit each.
The box is 250.57 x 96 um (24,055 um2), with the capm 1.5 um from the axis on both sides.

| pin | layer | rectangle (um) |
|---|---|---|
| rfp | m3 | (-66, 0) to (-60, 2) |
| rfn | m3 | (60, 0) to (66, 2) |
| gp | m4 | (-37.88, 94) to (-35.88, 96) |
| gn | m4 | (35.88, 94) to (37.88, 96) |
| pre | m3 | (-111, 94) to (-109, 96) |
| vbg | m3 | (109, 94) to (111, 96) |
| vss | m3 | (-121, 94) to (-119, 96) and (119, 94) to (121, 96) |

The array starts 3.8 um above the RF edge, so the m4 sheet stays 2 um clear of the RF pins and a via
stack can land on them. The rfp plate runs under the gp pin up to y = 95.69 um, so gp must be reached
from above (via4) or by an m4 strap, never through via3.

## Generator pickups erased

The kit's MIM generator puts a bottom-plate pickup (an m3 ledge, via3 and an m4 strip) right of every
unit. With it, a row of four 30 um units needs 127.1 um of m3 and the half has 127 um. The script erases
the pickup in the unit cell and keeps the capm, its contact and top plate and 0.2 um of m3 around it. The
merged plate joins the bottoms.

## Plates meeting diagonally at the slot (DRC)

The first draw failed KLayout's capm.2b twice, at (-93.82, 61.98) um and its mirror. The outer north slot
leaves an inner corner in the plate, where the capms of the slot's two neighbours meet diagonally, 0.84 um
apart. The rule sizes every capm by 0.14 um and flags any gap under 1.2 um between them that m3 does not
cover. A fill of the 0.84 um square between the corners still left four errors, because the rule's edge
pairs reach up to 1.2 um along each edge. The fill now reaches 0.45 um past both capm corners. The gp via
stack beside the slot moved 0.2 um out to keep its m3 spacing, and both DRC runs are clean.

## Extracted against schematic

Figures from `signoff run signoff/alrmix_rfcouple.toml` (extracted) and from `signoff sim
signoff/alrmix_rfcouple.toml rfcouple_pre --corner tt,ss_cold,ss_hot,ff_hot --schematic`:

| corner | gate_error_mv, schematic | gate_error_mv, extracted |
|---|---|---|
| tt | 0 | 0 |
| ss_cold | 0.454 | 0.540 |
| ss_hot | 0 | 0 |
| ff_hot | 0 | 0 |

At ss_cold the switches run near threshold (gate 1.62 V, source at 0.815 V, body at 0), and the gates
settle with about 230 ns: 52 mV short of vbg at 100 ns, 5.2 mV at 500 ns and 0.59 mV at 1 us (the same
deck, extracted, with the gate printed at more times). At the other corners they settle to the printed
precision within 200 ns.

The extraction moves the row through three things:

- Rb as drawn is 229.5 kohm at tt (219.9 kohm as one device), 245.8 kohm at ss_cold and 211.7 kohm at
  ff_hot, because each segment brings its own heads (an operating point of both forms at each corner).
- Magic adds the m4 to m3 overlap under every MIM (84 aF/um2) to the device itself, although the capm
  top plate lies between them. gp to rfp carries 0.87 pF of it beside the 20.05 pF of Cc, so the extracted
  Cc reads about 4% high and the settling is judged on the slow side.
- The bottom plate gives rfp 146 fF to substrate, gp has 33 fF to vss, and the north tracks put 17.6 fF
  between pre and vbg.
