# CI run over its 30 minutes

Run F took 35.4 minutes on 8 cores and used 574 % of them: signoff/alrmix.toml 2044 s (spec 1651 s,
faults 393 s), signoff/alrmix_core.toml 8 s, and about 35 s for the build, pytest and the pending list.
`make test` also drew the core three times, because `layout` was a phony prerequisite of `build`. The
drawing takes about a second, so that cost little time, but the GDS is now a file target.

## How signoff starts its runs

This was read from the run folders of `signoff run signoff/alrmix.toml -j 3` on this branch (run.sp
or command.log.cmd is written when a run starts). That run took 5070 s (spec 4280 s, faults 790 s)
with another full run sharing the machine.

- The spec part starts runs in the order of the rows, the included locked rows first and then the
  configuration's own. A bench starts at the first row that names it, with all of its corners, `at`
  points and samples, corner by corner. A bench started for an earlier row is not run again (conv for
  the IF window rows).
- The order of the [[bench]] entries and the cells' `bench` keys play no part: startup, the bias
  cell's bench, started with bias_startup, and comp with comp_decide.
- At most -j runs go at once, and each holds one worker for its whole time.
- The faults start only when the whole spec part has ended, in the listed order, each as its own
  `signoff run --only =spec --items=ROW -j 1` in a copy of the project. Inside gm_feed_half the model
  bench ran its four corners two at a time, ss_cold first.

The observed order was conv, iso, noise, trim (40 runs), startup, model, model_cal (80), sar_tb,
sar_reset, flow, then powerup, comp, startup_held and comp_offset (120).

## Where the cores idle

At -j 3 the spec part kept every worker busy to its end, because the 120 short comp_offset runs filled
them. Replaying the same run times on 8 workers, scaled by 0.874 so that the replay of run F gives its
1651 s (the replay gives 1670 s), shows the tail:

- The power-up run is the longest single run (680 s here, about 600 s in CI). Its rows are the
  project's, so it is started only when every locked row's runs have started, about 1060 s into the
  spec part, and it runs alone for its last 250 s or so with seven cores idle. The configuration
  cannot start it earlier. It already leads the project's rows.
- The faults wait for the whole spec part. gm_feed_half then runs the model bench at four corners, two
  at a time, while the other three faults end within 20 s, so six cores idle for the whole fault part.
  In the fault copy at ss_hot the halved bias made the core deck's sweeps take 155 s.
- The build, alrmix_core.toml, pytest (6 s) and the pending list run one after the other.

## Changes

- The model bench takes about a third less time at every corner (notes/model-run-time.md). This takes
  about 300 core-seconds from the work before the power-up run starts, and about 130 s from the faults.
- The project's rows start with the power-up run, then the 120 comp_offset runs, which fill the cores
  beside it, then the comparator, IF window and held start-up rows.
- The faults are listed longest first, gm_feed_half leading.

## Plan to 30 minutes on 8 cores

| step | CI run |
|---|---|
| run F | 2079 s |
| model bench cut (this branch): spec about 1615 s, faults about 265 s | about 1915 s |
| power-up run started first: spec about 1385 s | about 1665 s |
| pytest (6 s) and alrmix_core.toml (8 s) beside the faults of alrmix.toml | about 1650 s |

The second step is not the project's to take. It needs either the powerup rows in the locked limits
ahead of the trim rows, or signoff starting the longest runs first. Without it the run stays near
32 minutes. The project's next lever is then the trim bench, which is half of the spec part's
core-seconds (40 runs of about 140 s in CI). Every 10 % off a trim run, with its figures unchanged,
starts the power-up run about 70 s earlier.

Nothing in this plan drops a seed, corner or sample, or shortens a run where a figure moves.

## Run G

The clean-clone CI run of 8513ada, with the threshold-referenced bias, the mirrored core, this
branch's changes and the drawn core's configuration and pytest run beside the long one, took 1903 s:
signoff/alrmix.toml 1882 s (spec 1664 s, faults 217 s), signoff/alrmix_core.toml 15 s. From the run
folders' times:

| bench | runs | mean (s) | core-seconds |
|---|---|---|---|
| trim | 40 | 154 | 6154 |
| comp_offset | 120 | 18 | 2107 |
| model_cal | 80 | 19 | 1536 |
| powerup | 1 | 554 | 554 |
| model | 4 | 115 | 459 |
| noise | 4 | 95 | 379 |
| conv | 4 | 91 | 365 |
| all others | | | 159 |

The power-up run started 1108 s into the spec part and ended it at 1663 s. The spec part's 11,700
core-seconds would fill 8 cores in about 1460 s, so the late start of the power-up run costs about
200 s, and the run stays about 100 s over its aim.

Run H, the same on the next commit (text, records and plots only), took 1778 s: signoff/alrmix.toml
1758 s (spec 1554 s, faults 204 s). Its power-up run started 1017 s into the spec part and took 535 s.
The 125 s between the two runs, with the same circuits and figures, is the spread of this machine's
load, so the aim is met only narrowly.

## Run J: the leaves drawn

Run J is the clean-clone CI run of da2c1bc, with the bias, the DAC and the comparator drawn and
simulated extracted. It took about 45 minutes: signoff/alrmix.toml 2655 s (spec 2364 s, faults 290 s).
From its run folders:

| bench | runs | mean (s) | core-seconds | run G mean (s) |
|---|---|---|---|---|
| trim | 40 | 201 | 8033 | 154 |
| comp_offset | 120 | 25 | 2958 | 18 |
| model_cal | 80 | 30 | 2389 | 19 |
| powerup | 1 | 863 | 863 | 554 |
| model | 4 | 182 | 729 | 115 |
| conv | 4 | 104 | 417 | 91 |
| noise | 4 | 101 | 405 | 95 |

The spec part's work grew from about 11,700 to 16,000 core-seconds. The extracted DAC alone has 150
transistors against 106 in its schematic: the ring of 44 dummies, each a device with all four terminals
on vdd, which ngspice evaluates at every Newton iteration like any other. Across the three leaves, 52
devices are such dummies. The power-up run started 1489 s into the spec part and ended it at 2352 s.

## Cause of the time

A trim run at tt with `rusage all` (first 120 ns of the deck): 12,341 accepted time points, all at the
10 ps maximum step, 3.2 Newton iterations each, and 73 % of the time in loading the devices, 14 % in
factoring and 7 % in solving. The time is the device count times the time point count. Neither can be
cut without changing the circuit or the bench:

- the time points are set by the LO, the 20 MHz search clock and the 1 us reset that the
  specification names;
- every device in the extraction is in the layout.

Even with every run packed perfectly on 8 cores, 16,000 core-seconds take 2000 s, before the faults
(at least one model-bench corner, about 145 s) and the build (about 45 s): about 36 minutes.

## Attempts after run J (run Q)

Each was run on this machine with the circuits of run J. The figures were compared with run J's
values.csv. The reference runs use reltol=1e-4 in place of the default 1e-3, on copies of run J's trim
decks.

1. KLU and device bypass (`options = "klu bypass=1"` in a [spice] table) on every simulation, one whole
   `signoff run` (spec and faults): 1764 s, spec 1478 s (power-up run 487 s, started at 982 s), faults
   286 s; with the build, about 30 minutes. Rejected, for three reasons:
   - ngspice has no noise analysis under KLU, so the noise rows had no value;
   - 38 of the 120 comp_offset runs and 5 of the 8 comp runs printed no figure;
   - bypass moved figures by more than the simulation's own error.

   | figure | reference (reltol 1e-4) | default | bypass |
   |---|---|---|---|
   | trim residual, tt sample 4 | 0.3459 mV | 0.3482 mV | 0.4271 mV |
   | trim residual, ss_cold sample 1 | 0.6747 mV | 0.6697 mV | 0.5398 mV |
   | trim residual, ss_cold sample 10 | 0.9949 mV, code 33 | 0.9947 mV, code 33 | 2.6910 mV, code 34 |
   | trim residual, ff_hot sample 1 (the worst) | 3.9347 mV | 3.9313 mV | 4.0312 mV |

   Bypass also took the comparator's idle current from 0.15 nA to 168 nA (ss_cold, cmsel=0), one
   offset_trimmed_model seed from 0.56 to 4.35 mV (tt sample 1) and the power-up gate error from 0.04 to
   0.31 mV.
2. The power-up rows ahead of the locked rows, from a file included before the locked limits: signoff
   still started every locked row's runs first (trim at 116 s, no power-up run). No gain.
3. trtol 7 in place of the 1 that ngspice forces when a deck holds XSPICE devices (`set xtrtol=7`),
   three trim decks: 183 to 194 s against 176 to 182 s, since the 10 ps maximum step is what sets the
   steps. Figures within 0.5 uV of the default. No gain.
4. KLU alone, in the long transient decks (trim, powerup, model_cal, and the model bench's conv and
   two_tone): the same figures as Sparse 1.3 to every printed digit, except the model's IIP3 at tt
   (-3.3499 to -3.3495 dBm), checked on trim at ss_cold (2 seeds), model_cal at tt (4 seeds), the model
   bench at tt and powerup at tt. About a tenth less time for a trim run with two others beside it (157 against 172 s); run
   side by side with other work the gain was within the machine's spread. comp_offset kept Sparse 1.3,
   whose runs were no faster under KLU. This change is kept; its CI run is named in the README.

## Run K: KLU kept

Run K is the clean-clone CI run of d51c537, which keeps KLU in the long decks. It exited 0 in 2256 s
(37.6 minutes): signoff/alrmix.toml spec 1939 s and faults 284 s, the drawn leaves' configurations beside
it. Of the 337 values in values.csv, all are equal to run J's except iip3_model (at most 0.0038 dB, at
ff_hot) and offset_untrimmed (0.0002 mV, tt sample 1).

| bench | runs | mean (s) | core-seconds | run J mean (s) |
|---|---|---|---|---|
| trim | 40 | 160 | 6400 | 201 |
| comp_offset | 120 | 27 | 3289 | 25 |
| model_cal | 80 | 23 | 1844 | 30 |
| powerup | 1 | 714 | 714 | 863 |
| model | 4 | 133 | 532 | 182 |

The spec part took 13,900 core-seconds against 16,000 in run J; comp_offset, which kept Sparse 1.3,
took longer than in run J, so part of the difference is the machine's load. The power-up run started
1212 s into the spec part and ended it at 1926 s. Packed perfectly on 8 cores, 13,900 core-seconds take
1740 s, and with the faults (at least one model-bench corner, about 130 s) and the build (about 30 s)
CI could not end under 32 minutes.

The 30-minute aim is out of reach on 8 cores with the leaves extracted, unless the time points or the
simulation's tolerances are loosened, which moves figures. ci_time stays in signoff/pending as missed,
with the best clean-clone figure since the leaves were drawn.

Run L is the same on 752d25a, which changes only text after run K. It exited 0 in 2044 s (34.1 minutes):
spec 1748 s (power-up run 619 s), faults 275 s, every figure equal to run K's. The 212 s between runs K
and L, with the same circuits, is the spread of this machine's load. Run L's 2044 s is the best figure.

## Power-up rows in their own configuration

In run L the power-up run started 1212 s into the spec part, because signoff starts the runs in the
order of the rows with the locked rows first, and it ran alone for much of its 619 s. Its two rows
(powerup_residual and powerup_gates, tt) now sit in signoff/alrmix_powerup.toml, with the same cells,
corners and bench, and `make test` runs that configuration beside signoff/alrmix.toml, so the power-up
run starts at once. The bank adds its cn_cal runs (the bare core once and the banked core at every code,
about 15 s a corner) and one planted fault.

Run U, on a553cdb with the bank and the bias repairs, exited 0 in 2573 s: signoff/alrmix.toml 2551 s
(spec 1958 s, faults 593 s) and the power-up configuration 942 s beside it. Against run L the spec part
took 210 s more and the faults 318 s more. The bank puts 34 transistors and 10 resistors into the core,
and every whole-circuit transient carries them: trim took 1111 s of the spec part. In the faults, the
gm_feed_half fault's model bench took 591 s. Its four corners ran at most two at a time (tt alone for
its first 138 s, then two at a time, 150 to 290 s each), where every fault together took 275 s in run L.
The other four faults took 5 to 39 s. The run is 529 s over run L against the 180 s the bank was allowed.
Run V, on 9811d3b with the same circuits (comments, a drawing check and remade fault patches), took
2398 s (spec 1811 s, faults 564 s) with every figure equal to run U's, 354 s over run L; the 175 s
between runs U and V is again the machine's spread. ci_time stays listed as missed.

Run W, on befb3fe with the coupling networks drawn and the macro's configuration added, took 2374 s
(spec 1813 s, faults 537 s). The macro's configuration, four conversion runs on the flat extraction with
its DRC, LVS, LEF and planted fault, took 271 s beside the whole circuit's and did not lengthen it: the
spec part took 2 s more than in run V and the faults 27 s less. ci_time stays listed as missed.
Run W2, on 615aeb0 with the same circuits (the DAC bench's loads, comments and records changed), took
2656 s (spec 2032 s, faults 600 s), 282 s more than run W with every whole-circuit figure equal.

Run Y, on 1ec4955 with the macro's noise row (four noise runs on the flat extraction) and the smaller
gate shunts, took 2496 s (spec 1922 s, faults 548 s). The macro's configuration took 457 s beside the
whole circuit's, against 271 s in run W. The spec part took 109 s more than in run W and 110 s less
than in run W2, inside the 282 s spread of those two runs with the same circuits. ci_time stays listed
as missed.
