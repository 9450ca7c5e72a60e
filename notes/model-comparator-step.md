# IM3 floor from the model's comparator

The model's first two-tone gave an IM3 slope of 2.07 between -30 and -25 dBm a tone, so the bench
refused it. With k3 = 0 the IM3 tones stayed about 46 dB under the fundamentals at -30 dBm, which is
no cubic term at all.

The comparator output is a tanh of ifp - ifn over vres = 20 uV. It swings the full supply at every zero
crossing of the IF, the time step is cut there, and the step pattern follows the signal. The truncation
error then carries intermodulation. Loading cmp with a resistor in place of 5 fF did not help, and
vres = 0.5 V took the floor to 74 dB under the fundamentals.

Fix: the model bench's card sets vres = 1 V for its RF runs (meas/model.py, model_card). The
comparator is idle there (clock low, cal low), so nothing else reads cmp. The calibration benches keep
their own vres.

We also tried the deeper fix, a model comparator that decides only while cal is high (first as a
product with the cal level, then behind an if on it), with the card's vres back at 20 uV. The model
bench at tt still refused the two-tone (IM3 rising 1.65 dB per dB), so the floor does not come from
cmp swinging alone, and the card keeps vres = 1 V. The cause was not found.
