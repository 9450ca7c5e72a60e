# Model calibration: a comparator trial left undecided

At ss_cold, sample 18 of the model_cal bench failed with `no clean decision: set_n 1.625 V, reset_n
1.482 V`. The seventh trial of the bisection lay 0.09 mV from the trip point, and 12 ns after the clock fell
neither latch input had gone low.

## Cause

A StrongARM's decision time grows as its input nears the trip point, and ss_cold is the slowest corner. The
trial was read at 14 ns, while the search leaves the comparator the whole low half of the 20 MHz clock.

## Fix

A trial in which both set_n and reset_n are still high at 14 ns is run again up to 27 ns, 25 ns after the
clock fell. The sample then decided low at -1.41 mV. Only such trials pay for the longer run. A trial that
is still undecided at 27 ns fails the run, as it would leave the search without a decision.

## A latch still recovering at 14 ns

With the threshold-referenced bias the IF common mode at ss_cold fell from about 1.35 to 1.10 V, which
slows the comparator's input pair. In the clean-clone CI run of bfab1ca, samples 8 and 13 at ss_cold
failed with `no clean decision: set_n 1.234 V, reset_n 0.001 V, out -0.000 V`: the latch had decided, but
the losing input had not yet come back above 0.8 vdd by 14 ns, and the rerun was taken only when both
inputs were still high.

Any trial that is not settled at 14 ns (one input below 0.2 vdd, the other above 0.8 vdd, and cmp on
the matching side) is now run again up to 27 ns. Both samples then decided, with one late trial each,
and the worst residual over samples 1 to 13 at ss_cold was 2.99 mV (`signoff sim signoff/alrmix.toml
model_cal --corner ss_cold --samples 13`). The comparisons in the deck use lt and gt, because in a let
line ngspice reads < and > as redirections.
