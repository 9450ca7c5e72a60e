# Logic bench: d_cosim after a reset in one ngspice

The first logic bench ran its twelve cases in one ngspice, with `reset`, `altermod` and `tran` for each.
Without `reset` the second run never saw done rise. With it, one case failed in about half of the versions
of the deck, and which case failed moved when comment lines were added or removed. In one failing run
(vos = -20 mV) d read 0 during reset instead of 32, cal stayed low, and the code stepped through 16, 24, 28
and 30 while cmp stayed low. The reference search gave 38.

## Cause

d_cosim does not start the verilated search afresh on a second `tran`, and after `reset` it drove codes
that the search never drives. The cause lies inside d_cosim or its Verilator shim and was not traced
further. That the outcome moved with comment lines suggests state that reset leaves uninitialised.

## Fix

Each case runs in an ngspice of its own. benches/sar_tb.sh writes the case index into a copy of the deck
and counts the failed cases. Ten versions of the deck padded with comment lines all gave 0 failures.
