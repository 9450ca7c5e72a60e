# Bank code: design table and calibration of a part

The neutralizing capacitance is a fixed part plus a five-bit bank (cn0 to cn4, cn4 the MSB). The best
code moves with the MIM corner, so each part takes its own code. Two pieces of measurement code serve
this: the design table (cn_cal), which gives the best code at a corner, and the calibration procedure
(cn_find), which finds a part's code from what a tester can see.

## Design table

cn_cal is a command bench in signoff/alrmix.toml (meas/cn_cal.py). It writes two decks from
$SIGNOFF_HEADER, $SIGNOFF_NETLIST, benches/package.spice, ip/alrmix.spice and the bare reference top
(benches/cn_reference.spice), with the conditions of the iso bench: whole circuit at rest, LO sources at
DC, trim code 32, cal and pre low, 0.5 mA AC into dp and dn in antiphase at 2.45 GHz.

- benches/cn_cal_bare.spice: the bare core, one AC point.
- benches/cn_cal.spice: the banked core, one operating point and one AC point a code. Only the five bit
  sources are altered between codes, so the netlist is read once and every code sees the same sample.

Isolation is 20 log(V(dp,dn)/V(gp,gn)), and the improvement at a code is the banked isolation less the
bare one. The bench prints best_code, improvement_db at that code, spare_codes (the smaller of best_code
and 31 - best_code) and improvement_codeNN_db for every code. Any ngspice error, warning or failed
operating point, and any missing or unreadable code, fails the run.

Project rows: cn_improvement >= 30 dB and cn_spare >= 1 at every corner.

## Design table results

`make cn-table` runs cn_cal on the extracted core at every corner, nominal and with three mismatch
samples (runs/cn-table.txt). ss_cold_low is ss, -40 C, 1.62 V with res and cap low, where most of the
bank is in. The last column is the tt best code held at that corner, which is what a fixed Cn gives.

| corner | best code | improvement (dB) | spare codes | samples' best codes | samples' improvement (dB) | code 16 (dB) |
|---|---|---|---|---|---|---|
| tt | 16 | 36.82 | 15 | 16, 16, 16 | 36.29 to 37.02 | 36.82 |
| ss_cold | 10 | 36.78 | 10 | 10, 10, 10 | 36.12 to 36.95 | 20.16 |
| ss_hot | 10 | 31.54 | 10 | 10, 11, 10 | 31.65 to 31.91 | 20.87 |
| ff_hot | 20 | 34.15 | 11 | 20, 20, 20 | 33.85 to 34.27 | 20.44 |
| ss_cold_low | 18 | 32.57 | 13 | 18, 18, 18 | 32.29 to 32.64 | 24.04 |
| tt, -40 C | 16 | 39.62 | 15 | 16, 16, 16 | 39.33 to 39.60 | 39.62 |
| tt, 105 C | 16 | 33.95 | 15 | 16, 16, 16 | 33.28 to 34.34 | 33.95 |

Every corner, the crossing included, keeps at least 30 dB and ten codes to spare. ss_hot has the least
margin (31.5 dB). The best codes span 10 to 20, and a code held from tt loses 8.5 to 16.6 dB at the
slow and fast corners.

## Finding a part's code

The least total LO at the RF pins cannot select the code, because strays that the code does not move
are larger than a step (R13). The procedure reads the LO at the RF source as a phasor with the trim code
forced to 0 and to 63. The IF offset at the trim ends (29 to 107 mV either way over the samples below)
reverses the differential LO that the quad leaves on the gm drains, so the difference
D(b) = phasor(d=63, b) - phasor(d=0, b) holds the drain-to-gate path, which the bank controls and which
is linear in the bank code b. Two bank codes give its zero:

    b0 = b1 - Re(D1 conj(D2 - D1)) / |D2 - D1|^2 (b2 - b1)

rounded to a code. We use b1 = 8 and b2 = 23, either side of every corner's best code.

meas/cn_find.py runs this on the whole circuit as signoff simulates it: LO running at 0 dBm, RF source
at rest, cal and pre low, trim and bank codes forced by sources. Each transient lasts 20 ns at 10 ps
steps, and the phasor is fitted over the 24 LO periods from 10 ns. The phasor is fitted by least
squares with DC and four harmonics, because the simulator's time points are neither even nor on the
window's ends. In a 50 ns run of tt seed 1 at bank code 15, the window read from 39.7 ns in place of
10 ns moved each phasor by under 0.02 uV and their difference by 0.012 uV, 0.002 of that part's 6.0 uV
step.

For each sample, the same run gives:

- the iso optimum: the cn_cal sweep over all 32 codes on the same circuit, in the first ngspice run,
  before the four transients at (d, b) = (0, b1), (63, b1), (0, b2), (63, b2);
- a second run of the same deck text with the same seed: D at the found code (to check the line), and
  the LO at the RF source at the trim null, with the found code and with the tt best code held for every
  part;
- the bare core in its own deck at its own trim null.

The trim null is interpolated from the mean IF difference at trim codes 0 and 63. The kit draws each
device's mismatch when the netlist is read, in the order of the instances. Both runs of a sample use one
deck text and one seed, so they see the same draws. Each run prints the IF difference at the operating
point with trim code 0 and bank code b1, and the bench fails if the two runs differ by more than 1 nV.
The iso sweep at the found code is also repeated in the second run and must agree to 1e-6 dB.

A deck rerun by hand from a run folder must be given that run's start-up file (SPICE_USERINIT_DIR set to
the run's spice folder). Without it the kit's models are read under other compatibility settings, and
the same seed gives another part (-96 mV in place of -74 mV at trim code 0 for tt seed 1).

## Results of the procedure

`make cn-find` runs the procedure at tt and ss_cold (-40 C, 1.62 V, res and cap high) with three
mismatch samples, seeds 1 to 3 (runs/cn-find.txt). The zero is interpolated along the code.

| corner | seed | zero | found code | iso optimum | isolation lost (dB) | line error (codes) | stray (codes) | step (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 15.31 | 15 | 16 | 2.61 | 0.78 | 1.30 | 6.03 |
| tt | 2 | 15.35 | 15 | 16 | 1.77 | 0.79 | 1.25 | 4.47 |
| tt | 3 | 15.26 | 15 | 16 | 3.10 | 0.76 | 1.32 | 8.81 |
| ss_cold | 1 | 10.24 | 10 | 10 | 0 | 0.40 | 1.02 | 3.14 |
| ss_cold | 2 | 10.28 | 10 | 10 | 0 | 0.40 | 0.92 | 1.94 |
| ss_cold | 3 | 10.20 | 10 | 10 | 0 | 0.39 | 1.06 | 5.11 |

Every sample lands within one code of its iso optimum, and the difference behaves as the probe
predicts, so the fallback through the MIM capacitance and the design table is not needed.

- At ss_cold every sample lands on its optimum.
- At tt every sample lands one code low. The zero sits at 15.3 for all three seeds, so the offset is
  systematic and not from mismatch. Code 15 still gives 33.9 to 34.5 dB of improvement.
- The cause is the bank's major carry. On tt seed 1, D was also read at codes 12, 14, 15, 16, 17 and 19
  (one deck from that sample's folder, run with the run's own start-up file). Along the line through
  codes 8 and 23, in steps, D is -0.79 at code 14, +0.45 at 15, +0.19 at 16 and +1.49 at 17. Going from
  15 to 16 moves D back by a quarter of a step, so the bank is not monotonic there (about -1.25 LSB of
  DNL). The line's zero falls between 14 and 15, while code 16 has the least D along the line and is the
  iso optimum.
- Reading D also at the codes either side of the rounded zero, and keeping the one with the least part
  along the line, would give 16 on that part. This is not part of the procedure.
- The step scales with the IF offset at the trim ends, which the samples spread from 29 to 107 mV. At
  ss_cold sample 2 the step is 1.9 uV, the smallest, and the procedure still holds.
- The stray part, which no code cancels, is about one step. It sets the floor of the difference but not
  the zero along the line.

The LO at the RF source, each part at its own trim null (dBm):

| corner | seed | found code | held code 16 | bare core |
|---|---|---|---|---|
| tt | 1 | -122.0 | -123.9 | -73.1 |
| tt | 2 | -131.0 | -134.2 | -77.1 |
| tt | 3 | -114.7 | -118.2 | -96.6 |
| ss_cold | 1 | -126.4 | -111.5 | -73.2 |
| ss_cold | 2 | -135.6 | -121.9 | -77.2 |
| ss_cold | 3 | -116.5 | -101.8 | -95.5 |

With its found code each part leaks 18 to 58 dB less than the bare core. At ss_cold the found code
leaks 13.8 to 14.9 dB less than code 16 held for every part. At tt, code 16 is the optimum and leaks 1.9
to 3.5 dB less than the found code 15. The bare core's own figure moves by more than 20 dB between seeds.

## Temperature

A part is calibrated once, at 27 C. `make cn-find` also runs cn_cal on the same three samples at tt
and 1.8 V at 27, -40 and 105 C (runs/cn-temperature.txt), and reads the improvement at each part's
found code. Both benches draw the same mismatch for one seed because the kit draws it in the order of
the instances, and the record checks this on the iso optimum at 27 C.

| temperature | found code | best code | improvement at best (dB) | improvement at found code (dB) |
|---|---|---|---|---|
| 27 C | 15 | 16 | 36.29 to 37.02 | 33.91 to 34.52 |
| -40 C | 15 | 16 | 39.33 to 39.60 | 35.59 to 36.75 |
| 105 C | 15 | 16 | 33.28 to 34.34 | 31.84 to 32.01 |

The best code does not move with temperature at tt, nominal or in any sample. The code found at 27 C
keeps at least 31.8 dB at 105 C, 1.3 to 2.5 dB under the best code there.

## Failures

- A DFT of the phasor over a 24-period window, with the simulator's points not falling on the window's
  ends, let a DC level through at about 1e-3 of its size (0.1 mV from 80 mV in a test). The LO at the
  RF source carries no DC, but a whole-period DFT is then exact only on an even grid. The phasor is now a
  least-squares fit of DC, the tone and its harmonics, exact for any spacing.
- With the bare and the banked circuits in one deck, as in the iso bench, every code's operating point
  took four times as long (29 s for the 32 codes at tt against 7 s for the banked circuit alone). The bare
  core now runs once in its own deck.
