# gm finger count and the replica current

The block interface first gave the gm pair 8 fingers of 3/0.3 um a side at 29 uA/um, with vgs near
0.76 V and gm/ID near 13. The bias was built to it: a gm replica of one finger at 87.5 uA. In the whole
circuit a side then drew 0.7 mA at vgs = 0.93 V and gm/ID = 6.4, for a gm of 4.6 mS against the planned
9 mS.

## Cause

The 29 uA/um came from a sweep whose output file mixed two devices' columns. Read again one device at a
time (benches/gm_sweep.spice), a 3/0.3 um finger at gm/ID 13 carries 7.2 uA/um at vgs = 0.777 V.

## Fix

The gm pair is 32 fingers of 3/0.3 um a side (96 um), and the gm replica is fed 11 unit sources (22 uA),
one finger's share of 0.7 mA, with its cascode scaled to the quad's current density. vbg is 0.78 V at tt,
gm/ID 13, and the bias block draws about 66 uA less than in the first cut.

Later the gm replica became three such fingers fed 33 unit sources (66 uA), at the same density and vbg, to charge both Cc within the reset (powerup-gate-settling.md).
