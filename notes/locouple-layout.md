# LO coupling layout

layout/alrmix_locouple.tcl draws alrmix_locouple from the kit's generators as a p half at x < 0 and its
mirror image. Each half is one column of two MIM capacitors with their bottom plates' inner edges 2 um
from the axis: Cl under the north edge, which faces the macro's LO edge, and Cs below it. Rl stands
outside the column with its own guard ring on vss. The pins lie on the north and south edges at the
places that the macro's floor plan fixes.

- Cl's top plate (lop) leaves on m4 straight up into the lop pin. Its m3 bottom plate is glp.
- Cl's m4 pickup faces the axis and carries glp down to Cs's top plate, which runs on m4 down to the glp
  pin and a via3 onto m3.
- Cs is mirrored, so that its pickup, on vss, faces out. Its bottom plate reaches the vss pin in the p half
  and drops to an m2 vss track at x = +-10 um in both halves.
- The resistors' lower heads meet on an m2 vlo track under the pins' strip, which runs to the vlo pin.
  Their upper heads land on Cl's bottom plate on m3.

Bounding box: x from -30.95 to 30.95 um, y from 0 to 40 um, 2476 um2. Nothing is drawn above m4.

| pin | layer | rectangle, um |
|---|---|---|
| lop | m4 | (-5.5, 38) to (-2.5, 40) |
| lon | m4 | (2.5, 38) to (5.5, 40) |
| glp | m3 | (-3.5, 0) to (-2.5, 1) |
| gln | m3 | (2.5, 0) to (3.5, 1) |
| vlo | m3 | (19, 0) to (21, 2) |
| vss | m3 | (-21, 0) to (-19, 2) |

Along its edge each pin has at least 2 um of m3 and m4 of other nets clear on either side. On the inner
side, Cs's bottom plate lies exactly 2 um above the vlo pin. Cl's bottom plate (glp, m3) ends 0.25 um below
the lop pin and Cl's m4 pickup 0.31 um below it, so a strap on lop must come from the north.

## Cs did not fit under Cl

The schematic's Cs was a 15 um square. Its bottom plate is 16.9 by 15.4 um and Cl's is 24.3 by 22.8 um, so
side by side they need 42 um of the half's 32 um, and one above the other they need 39.4 um of the 40 um
height, which leaves nothing for the pins along the south edge.

Fix: Cs is 24 x 9.35 um, as wide as the column. Its area and perimeter give the square's 461 fF at tt
within 0.1 fF, and within 0.25 % at cap high and low. The schematic bench gives the same drive to within
0.2 mV (`signoff sim build/square.toml locouple_drive --corner tt,ss_cold,ff_hot --schematic`, a copy of
the configuration with the square Cs): 0.2734 V at tt, 0.2723 V at ss_cold and 0.2738 V at ff_hot for
the square, 0.2734, 0.2722 and 0.2739 V for the drawn shape.

## Bottom plates too close together

The first draw put the two bottom plates 0.8 um apart and the vss track's via2 under Cs's capm. DRC failed
(`signoff run signoff/alrmix_locouple.toml`): KLayout found 2 violations of capm.2b (1.2 um between
bottom plates), and Magic 16 of capm.11 (1.34 um from capm to unrelated m3) and 22 of capm.8 and via2.4
(via2 under or near capm).

Fix: the plates are 1.2 um apart, and Cs's bottom plate drops to the vss track on its own m3 strap, below
the capm edge. The vlo pin's via keeps 1.5 um from the capm above it. The south strip shrank to 4 um,
with the vss track moved out from under the plate. DRC is clean in KLayout and Magic, and the netlists
match uniquely in netgen.

## Figures, extracted against schematic

The gate drive with 0.1 pF a side, from `signoff run signoff/alrmix_locouple.toml` (extracted) and
`signoff sim signoff/alrmix_locouple.toml locouple_drive --corner tt,ss_cold,ss_hot,ff_hot --schematic`.
Both sides agree within 0.004 %, and each gate sits within 0.42 mV of vlo in both views.

| corner | schematic | extracted, glp and gln |
|---|---|---|
| tt | 0.2734 V | 0.27009, 0.27010 V |
| ss_cold | 0.2722 V | 0.26894, 0.26895 V |
| ss_hot | 0.2722 V | 0.26895, 0.26896 V |
| ff_hot | 0.2739 V | 0.27055, 0.27056 V |

The extraction adds 45.7 fF from each pad to its gate, 34 fF from each gate to vss and 9 fF from vlo to vss.
Nearly all of the first, and about 22 fF of the second, is m4 over m3 inside the capacitors' own plates. The
kit's Magic extraction rules place the MIM plane above metal5, so the capm top plate does not shield m4
from m3, and that overlap is counted beside the MIM device. With those terms taken out of a copy of the
extracted netlist, simulated in its place, the tt drive moves from 0.2701 to 0.2705 V, so we kept the
extraction as it is.
