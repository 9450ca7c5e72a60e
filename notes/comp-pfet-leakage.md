# Comparator: idle current of the logic pfets

With every logic pfet at L = 0.15 um, the idle current at ff_hot was 0.71 uA against the 1 uA budget.

## Cause

The kit's 0.15 um pfet leaks about 90 nA per um of width at ff and 105 C (read from the operating point:
76 nA in an off 0.84 um device). Each inverter or NAND gate with its output low has one such device off, and
the clock gate's 3 um series pair leaked 0.28 uA while the clock kept running.

## Fix

Every pfet outside the latch core (clock gate, isolation inverters, SR latch, output buffer) is 0.25 um long.
Idle current at ff_hot fell to 1.9 nA; the decision time grew from 0.58 to 0.73 ns there.
