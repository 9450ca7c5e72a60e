# IIP3 bench

The bench (benches/iip3.spice, `make iip3`) drives the whole transistor circuit with two tones at 2.450 and
2.451 GHz through the package model, the LO at 0 dBm, and the code held at 32. Each level settles for 100 ns
and is then read over a 1 us window, which holds whole periods of every tone and of the 1 MHz spacing.
meas/iip3.py takes a coherent DFT of the differential IF with the window ends interpolated, because a window cut
at the nearest samples leaks the fundamentals into the IM3 bins at about the IM3 level of a -3 dBm design.
IIP3 is given in available power a tone from 100 ohm differential, at -30 dBm (the worse of the 9 and 12 MHz
sides), and the run fails unless IM3 rises 2.5 to 3.5 dB per dB between -30 and -25 dBm.

## Step and window

- The window cannot be shortened: 1 MHz spacing needs 1 us.
- At 20 ps steps (tran 20p, reltol 1e-4) a level takes about 5.5 minutes on one core.
- A 10 ps run of the same deck was not made. What was compared is the 20 ps bench against a short probe with
  10 MHz spacing (100 ns window, 20 ps): on the first-cut circuit at ss_hot the bench gave -9.59 dBm
  (`signoff sim build/iip3.toml iip3 --corner ss_hot`) and the probe -9.64 dBm, and the review's figure for
  that case is -9.36 dBm. A comparison against a finer step is still owed.
