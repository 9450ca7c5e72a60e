# Trim and power-up runs too long for CI

The whole models configuration took 1618 s of wall time on 8 cores. Its 40 trim runs took about 170 s each
(rst_n released at 100 ns, 580 ns at a 10 ps step), and the 668 s power-up run started last.

## Cause

- The trim deck released reset 100 ns into the run, although the IF settles within a few nanoseconds of the
  operating point and the untrimmed window needs only 16.8 ns before the release.
- The residual window began 40 ns after done, and the run went on 45 ns past that window.
- signoff starts the runs in the order of the rows, and the specification's rows come before the project's,
  so powerup (a project row) always starts after every trim run. It cannot be moved earlier in the file.

## Fix

- rst_n is released at 50 ns, still mid-cycle, and the trim run ends at 470 ns. done rises near 428 ns.
- The residual window begins 15 ns after done (meas/trim.py). From 10 to 40 ns after done the mean IF moved
  by 2.4 uV at most, over the 10 seeds below.
- The power-up run ends at 1.53 us instead of 1.75 us. The reset time (1 us after the ramp) and its step stay.
- The 10 ps step stays. A 20 ps step made the run slower, not faster, because the LO edges set the step, and
  it moved the IF at the decision instants by up to 0.6 mV.

## Comparison

Each setting was run at tt over the same 10 seeds with the circuits of commit cd74e3a, by
`signoff sim CONFIG BENCH --corner tt --samples 10 -j 2` on a copy of the trim deck with only the release
time, stop time and step changed. The figures are the candidate minus the reference, seed by seed, from
`python3 -m meas.trim_compare 1.8 REFERENCE CANDIDATE`. The decision figure is the largest change of the IF
difference over the six decision instants. Wall time is for the 10 runs on 2 cores.

| setting | wall time | untrimmed mean, worst change | residual mean, worst change | IF at a decision, worst change | final codes |
|---|---|---|---|---|---|
| release 100 ns, 580 ns, 10 ps (reference) | 731 s | | | | 28 to 34 |
| release 50 ns, 495 ns, 10 ps | 583 s | 0.018 mV | 0.003 mV | 0.045 mV | all equal |
| release 50 ns, 495 ns, 20 ps | 640 s | 0.037 mV | 0.036 mV | 0.61 mV | all equal |

The residual of one seed is quantized in LSBs, so these continuous figures judge the shorter run. The stop
time was cut from 495 to 470 ns after the settle comparison, which needs no new run because the residual
window ends before 470 ns. The reference untrimmed offsets ranged from -3.50 to 6.01 mV.
