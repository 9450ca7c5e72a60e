# Model calibration: the held-quad offset missed the switching offset

The model_cal bench first took the model's vos from two operating points of the whole circuit, one with the
quad held in each switching state, averaged. Against the mean IF difference of the same circuit and sample
with the LO running (100 ns, the last 41 LO periods), it was off by up to 6.6 mV at tt:

| sample | held, mean of both states | LO running | held less running |
|---|---|---|---|
| 1 | 1.69 mV | -4.88 mV | 6.58 mV |
| 2 | 1.32 mV | 1.45 mV | -0.13 mV |
| 3 | 4.72 mV | 10.43 mV | -5.72 mV |

The LO-running figures agree with the trim bench's untrimmed offsets for the same seeds (-4.88 and 1.45 mV),
so the two benches draw the same mismatch sample.

## Cause

The switch gates see only about 0.27 V of LO peak, so the quad commutates softly, and the core's whole DC
current is steered through each switch pair for part of every LO period. A threshold mismatch inside a pair
then moves DC current from one IF side to the other. In a held state the on switches carry all of the
current whatever their thresholds are, so this part of the offset is lost, while the gm pair's own
mismatch cancels between the two states.

## Fix

vos comes from a transient of the whole circuit with the LO on (code 32, cal low, quad released), as the
mean IF difference over the 20 LO periods up to 22 ns. Over the same three samples it lies within a few uV
of the 100 ns value (`make model-cal-check`, runs/model-cal-check.txt).

The DAC steps and vcal still come from held operating points, because the switching offset cancels in
those differences. The commutating quad lowers the IF impedance, though, and the held steps were 9 to 12 %
larger than with the LO running (tt, samples 1 and 2), which moved the model's residual by up to 0.46 mV
from the trim bench's. The same transient therefore steps a 5 uA differential current into the IF pins at
22 ns, and the held steps and vcal are scaled by the ratio of that shift to the held one. At tt the model's
residuals became 0.94 and 0.55 mV against the trim bench's 0.91 and 0.59 mV, and the lowest step 3.942 mV
against 3.944 mV measured at code 33 with the LO running.
