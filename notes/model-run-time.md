# Model bench over its time budget

The model bench took about 200 s a corner in the clean-clone CI run against its 180 s budget, and
177 s (tt) and 181 s (ss_cold) with two corners side by side on an otherwise quiet machine.

## Cause

Each ngspice run prints its own time (NAME_s in command.log). At tt, before the change:

| run | circuit | analysis | time |
|---|---|---|---|
| network | whole circuit, three copies | op, four single-frequency AC | 5.8 s |
| core | core and bias, five copies | two AC, two DC sweeps (161 and 291 points) | 9.5 s |
| switching | core and bias | tran 20 ps to 120 ns | 9.1 s |
| conv | whole circuit | tran 10 ps to 300 ns (the conv bench itself) | 79.3 s |
| two_tone | whole circuit | tran 20 ps to 250 ns, reltol 1e-4 | 67.6 s |
| model_conv, model_iip3 | Verilog-A model | tran | 3.5 s |

The Python fits take about a second. Five sixths of the time goes to the two transient runs of the
whole circuit, where ngspice spends 70 % of each time point loading the devices (rusage: 30008 points
and 64 s of load in 90 s for conv). The time point count is what can be cut.

- conv ran the conv bench's deck, with its 200 ns settle before a 100 ns window. The gain has settled
  20 ns after the operating point: over 20 to 120 ns it lies within 0.002 dB of the conv bench's at all
  four corners (full run at -j 3, same seeds).
- two_tone settled for 50 ns before its 200 ns window. Starting the window at 20, 30 or 50 ns moves k3
  by 0.1 to 0.8 %, with no trend, which is the scatter of an IM3 some 55 dB under the tones.
- The core deck ran both DC sweeps with all five copies of the core in the circuit. At ss_hot each
  sweep point takes about 35 Newton iterations (11 at tt), and the three held copies were solved again
  at every one of them, so the deck took 38 s there. Alone, each sweep gives the same currents to
  1e-13 A.

The solver was not the cause. KLU in place of Sparse 1.3 left the conv run at 93 s, because the
factorization is only 13 % of it.

## Fix

- benches/model/conv.spice is the conv bench's circuit and sources with a 20 ns settle, stopping at
  120 ns. model_conv.spice stops there too, and both gains are taken over 20 to 120 ns.
- two_tone.spice stops at 220 ns, and its window is 20 to 220 ns.
- The steering and headroom sweeps are decks of their own (steering.spice, headroom.spice), each with
  one copy of the core. core.spice keeps the AC runs on three held copies.

The fits, steps, levels, tones and the model's two-tone are unchanged, and the runs still go one after
the other on one ngspice thread.

## Comparison

Each pair was run side by side with `signoff sim signoff/alrmix.toml model --corner C -j 1`, the
before side on a copy of commit 2576c63. Other work was loading the machine (a load average of 6 to
9 on 8 cores), so the wall times are well above those of a quiet machine, but both sides of a pair saw
the same load.

| corner | wall time before | wall time after | iip3_dbm before | iip3_dbm after | gain_error_db before | gain_error_db after |
|---|---|---|---|---|---|---|
| tt | 267 s | 173 s | -4.6487 | -4.6526 | 0.1327 | 0.1313 |
| ss_cold | 306 s | 168 s | -8.9125 | -8.9048 | 0.5599 | 0.5578 |

Run beside the pairs, ss_hot and ff_hot took 170 s each after the change, with an IIP3 of -4.979 and
-4.469 dBm against -4.997 and -4.451 dBm in the -j 3 run (whose fits and two-tone were those from
before), and a gain error of 0.332 and 0.012 dB.

With the machine quiet, the before runs took 177 s (tt) and 181 s (ss_cold). Scaling each run of the
new bench from those quiet times by its stop time gives about 115 s a corner. The after runs alone, at
a load average of 4, took 170 s (tt) and 173 s (ss_cold), with the two transient runs of the whole
circuit 1.4 times slower than on the quiet machine.
