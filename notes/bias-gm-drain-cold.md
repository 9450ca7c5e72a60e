# gm drain below 0.35 V at ss_cold

The first cut put the switch replica source at 0.45 V at tt. At ss_cold it fell to 0.30 V and the gm drain under a quad at vlo fell to 0.33 V, below the 0.35 V floor.

Cause: the replica source voltage is a copy of the core current times a res_high_po, and under constant-gm bias that product goes as 1/(mobility x R). It falls cold and with res high, so it spreads from 0.36 V (ss_cold) to 0.77 V (ff_hot).

Fix: Rsw raised from 112 um to 144 um of 1.41 um strip. At ss_cold the gm drain is now 0.389 V and vlo 1.287 V, about 35 mV inside both limits. The cost is a gm drain of 0.56 V at tt instead of 0.45 V, which leaves less headroom for the quad. A narrower spread needs a replica current with a weaker temperature slope.

Later the switch replica took twice the current through half the resistor (72 um) to settle vlo within the reset (powerup-gate-settling.md); vlo at ss_cold is 1.2865 V (startup bench, ss_cold).
