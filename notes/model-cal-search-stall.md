# Model calibration: the model search stalled

At ss_cold, sample 11 of the model_cal bench did not finish: its model search ran for ten minutes where it
normally takes about a second, and was stopped.

## Cause

ngspice stalled right at the first falling clock edge (50 ns), before the search had made any decision. It
did not report an error, and the stall came and went with unrelated settings, such as the comparator's
vcmp, the release time and the clock's edge time. With the maximum step at 10 ps as in the trim
bench, 9 of 90 model searches stalled over a sweep of vcmp on four ss_cold samples, and none of 30 on a tt
sample. The root cause inside the simulator was not found.

## Fix

The model search runs with a 20 ps maximum step. Over the same ss_cold sweeps, none of 90 stalled. The
model's IF carries no LO ripple, and on three ss_cold samples the untrimmed offset, residual and code were
the same at both steps to 0.1 uV. A stall that comes back is still caught, because signoff times the run
out and fails it.
