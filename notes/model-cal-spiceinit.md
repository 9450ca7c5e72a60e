# Model calibration: a .spiceinit in the run folder changed the mismatch sample

A block-run deck of the model_cal bench, rerun by hand in a copy of its run folder, gave another circuit
than under signoff: vlo was 1.364 V in place of 1.383 V, and the comparator trip point -0.70 mV in place of
-0.23 mV (tt, sample 1). The same happened for sample 2 (1.17 and 0.33 mV).

## Cause

ngspice reads the .spiceinit of its working folder in place of the one under SPICE_USERINIT_DIR. signoff's
own holds `set ngbehavior=hsa`, under which the kit's mismatch parameters draw other values. The folder
copy held the .spiceinit written for the model search (the OSDI library alone), so the rerun ran without
signoff's settings. A step-size comparison made this way wrongly blamed the 50 ps comparator step.

## Fix

The model search runs in a folder of its own (model/ in the run folder). Its .spiceinit holds signoff's
lines and then the OSDI library. The block runs fail if the run folder holds a .spiceinit. Reruns by hand
set SPICE_USERINIT_DIR to build/signoff/NAME/spice. With signoff's settings, a 50 ps and a 10 ps step gave
the same seven decisions on both samples.
