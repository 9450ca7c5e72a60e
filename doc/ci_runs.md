# Clean-clone CI runs

Each run below is `.ci/run` on a clean clone with an empty HOME. The README gives the newest run's
figures; these are the runs before it, newest first, kept for their wall times and for what each one
changed.

Run W, on befb3fe, the first with the coupling networks drawn and the macro with its own configuration,
exited 0 in 2374 s (39.6 minutes): signoff/alrmix.toml SIGNOFF PASS in 2350 s (spec 1813 s, faults 537 s,
five planted faults caught), the power-up rows' configuration in 884 s beside it, the six leaves'
configurations in 15 to 38 s and the macro's in 271 s (its planted layout fault caught), all SIGNOFF
PASS, pytest 230 passed. Its figures are the README's.

Run W2, on 615aeb0 after the review's mends, exited 0 in 2656 s: signoff/alrmix.toml SIGNOFF PASS in
2633 s (spec 2032 s, faults 600 s), the power-up configuration in 991 s and the macro's in 335 s beside
it, every other configuration SIGNOFF PASS, pytest 230 passed. Every figure equals run W's but the DAC's
steps, whose bench now carries the 3.65 um loads (worst 0.376 LSB in both). The same circuits took 282 s
longer than in run W.

Run U, on a553cdb, the first with the neutralizing bank and the bias repairs, exited 0 in 2573 s (42.9
minutes): signoff/alrmix.toml SIGNOFF PASS (spec 1958 s, faults 593 s, five planted faults caught), the
power-up rows' configuration in 942 s beside it, the leaves' configurations SIGNOFF PASS, pytest 229
passed. Run V, its repeat on 9811d3b, took 2398 s with the same figures.

Run K exited 0 in 2256 s (37.6 minutes). signoff/alrmix.toml ended SIGNOFF PASS (spec 1939 s, faults
284 s), with every row met and all four planted faults caught; the core's, comparator's, DAC's and bias's
configurations each ended SIGNOFF PASS beside it, and pytest passed 150 tests. The run is 7.6 minutes over
the 30-minute aim, which is out of reach on 8 cores with the leaves extracted (ci_time in
signoff/pending, notes/ci-run-time.md). Its figures equal run J's, except iip3_model (at most 0.0038 dB)
and offset_untrimmed (0.0002 mV): KLU replaced Sparse 1.3 in the long transient decks between them.

Run L is the same on commit 752d25a, which changes only text after run K. It exited 0 in 2044 s
(34.1 minutes): signoff/alrmix.toml SIGNOFF PASS (spec 1748 s, faults 275 s), the leaves' configurations
SIGNOFF PASS, pytest 150 passed, and every figure equal to run K's. The 212 s between the two is the
spread of this machine's load.

Run J, on da2c1bc, the first with the bias, DAC and comparator drawn, exited 0: signoff/alrmix.toml
SIGNOFF PASS in 2655 s (spec 2364 s, faults 290 s), the leaves' configurations in 12 to 23 s, pytest 150
passed. An earlier clean run, on b0639dc, exited 2 because the
planted gm_feed_half fault was no longer caught once the bias was simulated from its layout
(notes/bias-faults-drawn.md).

Run G exited 0 in 1903 s (31.7 minutes). signoff/alrmix.toml ended SIGNOFF PASS in 1882 s (spec
1664 s, faults 217 s), with every row met and all four planted faults caught, gm_feed_half among them;
signoff/alrmix_core.toml ended SIGNOFF PASS in 15 s beside it, and pytest passed 137 tests. The run was
103 s over the 30-minute aim.

Run H is the same on commit 815f75f, which changes only text, records and plots after run G. It exited 0
in 1778 s (29.6 minutes): signoff/alrmix.toml SIGNOFF PASS in 1758 s (spec 1554 s, faults 204 s),
signoff/alrmix_core.toml SIGNOFF PASS in 13 s, pytest 137 passed, and every figure equal to run G's. The
two runs differ by 125 s with the same circuits, so the 30-minute aim is met only narrowly and stays
listed in signoff/pending (ci_time): the power-up run, the longest, starts only once every locked row's
runs have started (notes/ci-run-time.md).

An earlier clean-clone run of bfab1ca, with the same circuits, failed two of the model's 80 calibration
runs at ss_cold on a comparator trial that had decided but whose latch had not settled by 14 ns; the
bench now runs any unsettled trial on to 27 ns (notes/model-cal-late-decision.md). Every other figure of
that run equals run G's.
