# Macro layout

layout/alrmix.tcl places the six drawn leaves and wires the top nets with fixed straps. The outline is
262 x 296.5 um (77,683 um2 against the 0.08 mm2 budget), with the mirror axis at x = 0.

## Floorplan

- South: the RF coupling leaf, 250.6 x 96 um, its two halves either side of the axis. rfp and rfn leave
  straight south on the bottom plates' m3 to pins on the south edge.
- Above it, the core on the axis, so that gp and gn rise 30 um on m4 from the leaf's north edge to the
  gate tracks, each the mirror of the other.
- North-west: the DAC. North-east: the bias, turned a quarter anticlockwise so that its m3 spine, with
  vdd, vss, vbp, vbg and vlo at the top, lies along its lower edge next to the core.
- Between them, on the axis: the comparator, and the LO coupling leaf at the north edge with lop and lon
  straight out to the north edge on m4.
- West edge: IF, trim code, cal, clk, cmp, pre and the bank code. vdd and vss run as two rings on m5
  (vss outside), with m5 spokes into each leaf. A vss spoke passes under the vdd ring on m4. The rings
  run over the edges of the DAC, the bias and the LO leaf, but pass 1.2 um outside the RF leaf's m4 gate
  sheets: any capacitance on the gates lowers the RF at them (notes/macro-noise-ss-hot.md).

The leaves use m4 at most, except the DAC and the comparator, which stop at m3, so the top nets run on
m4 over the DAC and the comparator and on m5 over the rest. Where two top nets must cross on m4 one
drops to m3 in a gap between leaves (ifn under ifp's riser, cal and the IF branches under the core's
upper edge).

## The switch-gate lines (R14)

glp and gln run from the LO leaf's south edge down the axis on m5 to the quad gate tracks, where both
tracks cross the axis. Half way down they change sides, gln passing under glp on m4, so each line spends
the same length beside the p and the n half of everything below it. Each lands on its own track with a
via stack, glp at x = +2 um and gln at x = -2 um.

The bottom plates add a path through the substrate: glp's Cl plate (34 fF to substrate with its wiring)
and the Cc plates on rfp and rfn (0.15 pF each). Magic's extraction ties every substrate capacitance to
vss, so no run here sees that path; the LO leaf lies 156 um from the RF leaf, at the far edge.

## Internal nets named

gp, gn, dp, dn, glp, gln, vbg, vlo and vbp carry labels in the top cell. The flat extraction then keeps
the schematic's names, so the decks that drive or probe them (xdut.gp, xdut.dp, xdut.glp) run on the
macro unchanged. The comparator's latch node comes out of the flat extraction as xcomp_state, so the
decks that start the latch in one state name both that node and the schematic's xcomp.state.

## Failure: the core's hierarchy was broken on disk

The first macro script loaded the leaves' .mag files. Magic could not read the core's bank cells: the
core's script deletes every unit cell it draws before it starts, and its second run, for the bare twin,
deletes the bank cells without drawing them again. The core's GDS was complete, only its .mag tree was
not.

Fix: the macro reads each leaf's GDS read-only (`gds readonly true`) and writes the cells back
unchanged, so it never depends on the .mag files. The cell names do not collide: each leaf names its
unit cells after itself, and only the core and its bare twin share theirs, which are never in one macro.

## Failure: the first LO leakage run on the macro stopped at its first deck

cn_find composes its own decks from the same templates as the schematic runs, and they name the latch
node xdut.xcomp.state. On the flat macro ngspice warned of a nodeset on a node that does not exist, and
cn_find, which treats any warning in its log as a failed run, stopped every sample. Naming both nodes in
its templates, as the signoff decks do, would only move the warning to the schematic runs.

Fix: with --macro, cn_find maps the latch node to its flat name (xdut.xcomp_state, and
xref.xbare.xcomp_state in the bare twin) as it writes each deck, and a test holds both forms.

## Failure: the LO leakage record counted its status line as a sample

The recipe's check that each part lies 10 dB under its bare twin took every line whose second field is
a number as a sample, so "status 0" became a fourth part at 0 dB and the record failed. The check now
takes only lines with as many fields as the record's header.
