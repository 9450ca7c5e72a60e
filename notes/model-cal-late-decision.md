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
