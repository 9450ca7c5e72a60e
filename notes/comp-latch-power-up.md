# Comparator: SR latch balanced at the operating point

The first comp run at tt started with out at 0.85 V and drew 48 uA from vdd with cal low.

## Cause

The SR latch has no reset, so with x and y precharged high its symmetric balance point (both outputs at
about vdd/2) is a solution of the operating point, and the one that ngspice found. In a transient without
noise it stays there until the first decision, drawing crossbar current in both gates.

## Fix

The bench sets `.nodeset v(xdut.state)=0`, which starts out low. Any deck
that instantiates the comparator and measures before the first decision (the whole-circuit benches) needs the
same nodeset on its own instance path.
