# Model loads taken at rest

The first fit took each load from the differential IF impedance of the whole circuit at rest, with the
LO sources at zero. At tt it read 505 ohm, and the model's gain from the source EMF came out 1.7 dB under
the transistors' (9.93 against 11.59 dB in the 2.450/2.451 GHz two-tone).

At rest both switches of each pair conduct half the current, and with their sources at a common node
their output resistance loads the IF differentially. Once one switch of a pair is off, the other is
cascoded by the gm pair and its output resistance is far higher. The held-state impedance, with the
switch gates at vlo plus and minus the LO peak, is 708 ohm, and that is the load resistor itself.

Fix:

- rl is taken from the core with its switches held (benches/model/core.spice, instance X5).
- The model has a quad output conductance, (1 - steer^2) / rq a side, which is whole at rest and gone
  once a switch is off. rq is what the rest-state impedance adds to rl (1766 ohm at tt).
- The conductance acts about vtrim, so step0 to step5 and vos keep their meaning (ifp - ifn) whether
  the LO runs or not.

With both, the model's conversion gain at tt is 11.18 dB against 10.54 dB on transistors. Without the
rq term (rl alone from the held state) the model read 11.80 dB, 1.25 dB high.
