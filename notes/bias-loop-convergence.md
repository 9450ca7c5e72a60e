# Bias: DC sweeps that stepped gmin at every point

With the threshold loop in the bias, the model bench's core block took 110 s at ff_hot in place of
about 10 s. Its DC sweeps (the steering and headroom curves) needed dynamic gmin stepping at every
point, 454 times in one run. In the gm_feed_half fault copy the same happened at tt (133 s).

## Cause

The bias alone shows it: a DC sweep of an unrelated source across the bias needed gmin stepping at all
of its 101 points at ff_hot, and the solution it reached was the same at every point. Newton did not
converge from the previous, converged point.

- At ff_hot the replica cascode XMC (12 um) sat at the edge of triode with the replica's current.
  Widening it to 16 um removed the stepping there and moved vbg by 0.5 mV.
- In the fault copy at tt the stepping went away when the threshold loop's start-up pull-down XMS6 was
  removed, with the solution unchanged to 1 uV. Its gate sits at about 20 mV once the loop runs, so the
  device carries no current, but it closes a second loop through the sense node. Weaker or longer
  pull-downs and sense devices did not help.

## Fix

- XMC is 16 um.
- The model bench's core, steering and headroom decks hold vbg and vlo with sources at the values the
  network run takes from the whole circuit at rest, in place of a copy of the bias generator. The gm,
  steering and headroom fits came out the same to five digits at tt and ff_hot, and IIP3 at tt to
  0.1 mdB.

The transient benches solve one operating point each and were not slowed.
