# gm gates not settled when pre falls after power-up

The powerup bench (100 ns supply ramp, reset released 1 us after vdd is valid, LO running) first read the
gm gates at 0.463 V when pre fell, against 0.781 V at the operating point: 318 mV short, where the
project's row powerup_gates allows 5 mV. The search then trims an offset that moves again as the gates
settle through Rb·Cc (4 us).

## Cause

While pre is high the bypass switches tie both gates to vbg, so vbg has to charge both Cc (2 x 20 pF to
0.78 V, about 31 pC) on its own. The gm replica that sets vbg was fed 11 unit sources (22 uA): 1.4 us at
best, and longer while the core itself is still starting. Once that was fixed, two smaller errors showed:

- vlo, one 0.95 um diode fed 16 uA over a 144 um Rsw and decoupled with 2 pF, was still settling when pre
  fell, and with it the quad's common mode and the gm drains: with the averaged reading below, the gates
  were still 5.7 mV off at 1.1 us.
- The bench read the gates at the instant pre fell. The LO reaches the gates as common mode through the
  gm gate-drain and Cn capacitances and ripples them by about 35 mV peak, so a point sample read the ripple
  (24 mV) and not the settling.

## Fix

- gm replica: 33 unit sources (66 uA) into three gm fingers (3/0.3 um) at a gm side's current density,
  with the cascode scaled to match, so vbg keeps its value and its charging time falls to about 0.5 us.
- Switch replica: 16 unit sources (32 uA) into two 0.95/0.15 um fingers at the quad's density, Rsw halved
  to 72 um for the same drop, and vlo decoupled with 1 pF instead of 2 pF: half the source impedance and half the
  capacitance, settled within the reset.
- The bench averages each gate over 41 LO periods before pre falls and compares the mean with the
  operating point.

The bias block now draws 127.6 uA at tt (startup bench, tt, op_bias_ua), inside its 0.15 mA budget, and
vlo at ss_cold stays at 1.2865 V, inside vdd - 0.3 V (same run at ss_cold).

With these, tt met the row (gate error 3.26 mV, signoff sim powerup at tt), but the slow corners did not:
180.7 mV at ss_cold and 123.8 mV at ss_hot (the same bench at those corners).

## Second round: the slow corners

Cause, read off the bench with the gates, vbg, vbp and the core's source node printed every 100 ns:

- The core started late. The gates of 63 bias and 64 DAC PMOS sources (~19 pF) sit on vbp and follow vdd
  up the ramp through their gate-source capacitance, so the core begins from off after the ramp. The
  start-up pull-down on vbp (0.42/1 um) was switched off by its sense device once ng passed threshold,
  with the core near 30 % of its current, and the core then crept up over ~0.6 us at ss_hot.
- The bypass switch was too weak to finish the job. At 0.8 V the body effect leaves a 2/0.15 um switch
  about 0.8 V of gate drive at ss_cold, a few tens of kohm: with vbg settled at 0.9 us the gates were
  still 20 mV short at 2.1 us.
- When the gates pass threshold the gm pair pulls the IF nodes down, the 64 DAC sources leave triode and
  their channel charge kicks vbp; the core takes a few hundred ns to recover, so the gates overshoot by
  a few mV before settling.

Fix: the start-up pull-down is 2/0.15 um, which pulls vbp below its operating point within the ramp so
that the core approaches from above, where it settles fast; the bypass switch is 5 x 4/0.15 um a side.
Variants tried on the same bench (no LO, pre held): a 0.5 um pull-down (ss_cold 14 mV short at 1.1 us),
4 pF on vbp (gates still 420 mV short at ss_hot at 1.2 us), the DAC gates behind 20 kohm (ss_cold
107 mV short), the vbg and vlo feeds at 4/1 um (faster, but the gm gate bias moved by up to 8.6 mV, ~11 % of the gm
current, with the L = 1 to L = 2 mismatch), and a 44-unit vbg feed (no better at ss_cold, 22 uA more at tt).

Result (make powerup-corners, runs/powerup-corners.txt; tt from signoff sim powerup at tt): gate error
0.49 mV at tt, 2.41 mV at ss_cold, 3.00 mV at ss_hot and 0.09 mV at ff_hot, with pre falling at 1.18 us
(1.08 us after vdd is valid); residual offset 1.09 to 1.90 mV; 8 cycles. The minimum reset time stated to
the user is 1 us after vdd is valid.

A second failure on the way: with trapezoidal integration the powerup transient stalled at the first
falling clock edge while the supply ramped (time step too small at the search's output bridge). The bench
runs Gear integration. And with a single threshold at vdd/2 the search's input bridges chattered on the
slowly rising clock and reset; they now switch at 35 and 65 % of vdd, as a CMOS input with hysteresis.

## Third round: the resized signal path

After the pair grew to 40 x 3.5/0.35 um with 0.29 pF gate shunts and the gm replica became three such
fingers fed 26 units (52 uA), make powerup-corners gave 5.45 mV at ss_hot against the 5 mV row (3.77 mV at
ss_cold, 0.27 mV at ff_hot; 1.21 mV at tt in CI).

Cause, from a copy of the powerup bench that averages the gates, vbg, vbp and vlo over 41 LO periods every
100 ns: the gates come up from below and pass their operating point at about 0.8 us. As the pair turns on,
the IF falls from 1.62 V to 1.04 V (ss_hot), the 64 DAC sources leave triode, and their gate charge pulls vbp
23 mV low. The feeds then run high, vbg overshoots by 9 mV at 1.0 us and relaxes with the bias loop's time
constant of about 230 ns (4.9 mV at 1.2 us; 0.2 mV at 2.2 us with the reset held longer). Nothing is left
once it has settled, so the error is the timing of the kick and not a bias error.

Attempts, each a gm replica at the same current density, so vbg and the core's operating point stay put:

| feed (units) | replica fingers | ss_cold | ss_hot | run |
|---|---|---|---|---|
| 26 | 3 | 3.77 mV | 5.45 mV | make powerup-corners |
| 35 | 4 | 5.33 mV | 3.18 mV | make powerup-corners |
| 44 | 5 | ~4.0 mV | ~2.2 mV | probe, read at 1.18 us |
| 52 | 6 | ~3.4 mV | ~2.0 mV | probe, read at 1.18 us |

A faster charge of both Cc brings the kick earlier. At ss_cold the gates of the first sizing were still
rising when pre fell, which hid part of the overshoot, so 35 units moved the miss from ss_hot to ss_cold.
Fix: 52 units (104 uA) into six replica fingers, the cascode scaled with them. The bias then draws about
166 uA at tt, over its 0.15 mA budget but inside the power row. Figures: runs/powerup-corners.txt.

A variant with 2 pF more on vbp did not run through the ramp: the transient stopped at 50 ns, time step too
small. The same stall then hit the tt run of the 35-unit sizing at the search's output bridge, at the first
falling clock edge while vdd was still ramping. The bench's clock now starts once vdd is valid (first rising
edge at 125 ns, same phase as before), and every run since has gone through.
