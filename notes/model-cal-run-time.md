# Model calibration: comparator trials too slow in the whole circuit

The comparator's trip point must be that of the IP's own comparator, whose mismatch sample lives in the
whole circuit. A trial as in the comp_offset bench (two decisions, 100 ns at a 20 ps step) took 10 s on the
whole circuit with the quad held, so 14 trials alone would have taken five times the 25 s a run is
allowed.

## Cause

Every transient step evaluates every device of the circuit, and only the comparator moves.

## Fix

- Each trial starts from an operating point with the clock high, which is a settled precharge, and makes a
  single decision. The clock falls at 2 ns and the latch is read at 14 ns.
- The step is 50 ps. At tt on two samples, 10 ps gave the same seven decisions.
- The bisection spans -6 to 6 mV in seven trials, which leaves a bracket of 0.094 mV. A trip point outside
  the span fails the run.
- The IF difference of a trial is taken from its own operating point, so the bracket is in volts at the
  pins and does not depend on the shift per ampere.

At tt a run took about 22 s with one other run beside it, most of it in the comparator trials and the
35 ns transient with the LO running. Loading the circuit took about 3 s and the model search about 1 s.
With the machine shared, the 80 runs of `signoff sim signoff/alrmix.toml model_cal --corner C --samples 20
-j 2` took 18 to 44 s each, 237 to 259 s of wall time a corner.
