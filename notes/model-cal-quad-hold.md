# Model calibration: LO pads at DC did not hold the quad

The model_cal bench takes the IF offset from two operating points of the whole circuit, one with the quad
held in each switching state. Set as DC levels at the LO pads (the LO peak each way), the hold did nothing:
both switch gates stayed at vlo (1.36 V at tt) and the two states gave the same offset.

## Cause

The LO reaches the switch gates through Cl (1 pF), and the gates are biased from vlo through Rl. In an
operating point Cl is open, so no DC level at the pads reaches the gates.

## Fix

Each switch gate is tied through 1 mohm to a source at vlo plus or minus the gate's own LO peak, as the
noise bench does. The peak comes from a one-point AC run at 2.44 GHz with half the LO port's EMF on each pad
source (0.268 to 0.269 V at tt). The hold is 1 Tohm in every run that lets the LO through.
