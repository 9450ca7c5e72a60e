# Comparator: SR latch held the old decision

At ff_hot with the common mode at vdd - 0.35 V (1.63 V), the comp bench counted 6 errors in 9 decisions:
out stayed low through the +1 mV decisions.

## Cause

The NAND SR latch hung directly on the StrongARM outputs x and y. When x falls while the latch holds 0,
the set gate's output rises and its gate-drain capacitance pulls back on x; when y falls, the other gate's
output does not move. The latch therefore added a state-dependent load, which acts as hysteresis. At that
corner the input pair discharges p and q in well under a nanosecond, so little input signal is built up
before the cross-coupled pair regenerates, and the hysteresis won over 1 mV.

## Fix

x and y now drive one minimum inverter each, whose load does not depend on the stored state, and a second
inverter on each side gives the active-low set and reset inputs of the NAND latch. The bench then shows no
error at any corner or common mode, and none at +-0.1 mV either (ff_hot and ss_cold, both common modes).
