# DAC LSB over 5.5 mV at ff_hot

With the unit source carrying one sixth of the core current (2.45 uA at tt), the LSB 2 x Iu x RL was 4.2 mV at tt and 5.9 mV at ff_hot. The DAC also drew 64 x 2.45 = 157 uA, above its 0.13 mA budget.

Cause: Iu x RL goes as 1/(mobility x R), so it is highest hot with res low. The 2.35 uA unit of the plan cannot give 4 mV at tt and stay under 5.5 mV at ff_hot, and 64 units of 2.35 uA are 150 uA.

Fix: the core PMOS is now 7 units a branch and the core current is 14.2 uA, so Iu is 2.0 uA at tt. The LSB is 3.4 mV at tt, 2.3 mV at ss_cold and 4.9 mV at ff_hot, and the DAC draws 128 uA at tt. The gm replica mirror is now 11 units (22 uA), see bias-gm-density.md.
