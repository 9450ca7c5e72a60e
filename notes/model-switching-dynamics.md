# Model conversion above the core's

With the loads fixed (notes/model-if-load.md), the model's conversion gain still lay above the
transistors' at every corner: 0.64 dB at tt, 0.77 dB at ss_hot, 0.76 dB at ss_cold and 0.27 dB at ff_hot.
The steering then came from a DC sweep of the quad (quasi-static) and the drain node from an AC run with
the switches held.

A run of the core alone with the LO running (benches/model/switching.spice: gates and IF pins held by
ideal sources, LO as sines about vlo, 10 mV of RF) converts 0.5 dB less at tt than those two fits
predict. Each crossing charges and discharges the gm drains, which a held drain node never does.

Fitting vsw to that run put the model 0.23 dB under the transistors at tt. A wider vsw also keeps the
quad longer in its crossing, where the output conductance (rq) loads the IF, so the loss was counted
twice.

Fix: vsw stays the quasi-static fit and cd is taken from the running core, so that b1 / 2 gsw /
|gsw + j w cd| equals its conversion. At tt cd is 371 fF against 274 fF from the held AC, and the
model's gain is 10.68 dB against 10.54 dB on transistors (0.13 dB). The run takes about 10 s a corner.
