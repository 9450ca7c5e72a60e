# SAR: cycle count from the time to done

With rst_n released 0.2 ns after a clock edge, the co-simulation test read 9 cycles from release to done,
where 8 rising edges had passed.

## Cause

The deck counted cycles as the time from the release to done's rise, divided by the period and rounded up.
done rises about 3 ns after its clock edge (bridge, d_cosim and DAC bridge delays), so a release just after
an edge added a cycle that never happened.

## Fix

The deck now finds the clock edge that set done (the last rising edge before it) and counts the rising
edges between the release and that edge.
