# Model calibration: the search library did not load

The first model search of the model_cal bench ended without done ever rising, and ngspice still exited with 0.

## Cause

benches/search.spice names the library as $ROOT/build/sar/alrmix_sar_cosim.so. signoff fills in $ROOT only
in the decks it runs itself. The model_cal command writes its own decks, and d_cosim took the name literally
(`d_cosim failed to load simulation binary $ROOT/...`). Its outputs then stayed at zero for the whole run.

## Fix

The command writes the wrapper into the run folder with the project root filled in and includes that copy.
Every ngspice log of the bench is scanned, and a line with an error, a failure, a warning, a transient
operating point or an XSPICE message fails the run.
