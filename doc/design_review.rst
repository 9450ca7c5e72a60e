Design review
=============

The plan was reviewed twice before and during the first cut. The first round's eight findings (DR1 to
DR8) are stated with their tests and results in ``docs/review.md``. The second round read the plan and
the specification and worked one case through power-up. It was then run on the first cut.

.. list-table::
   :header-rows: 1

   * - Case
     - Severity
     - Fix
     - Test or run
   * - R2.1 After a 100 ns supply ramp and a 1 us reset, the search could run on half-charged gm gates.
       Charging both Cc (2 x 20 pF to ~0.78 V) from the bias takes ~31 pC, and the vbg branch of the first
       cut gave 22 uA, so the gates were still low when pre fell: 318 mV short at tt, and after a first fix
       still 181 mV at ss_cold and 124 mV at ss_hot, where the core itself started late. The trim bench
       starts from the operating point and the start-up bench reads the bias 30 us after the ramp, so
       neither saw it.
     - High: the code found is wrong once the gates settle through Rb·Cc (4 us).
     - The gm replica takes 66 uA (three gm fingers at a side's density, so vbg is unchanged) and
       charges both Cc in ~0.5 us; the vlo feed doubled to 32 uA over half the resistor; the start-up
       pull-down is strong enough to start the core within the ramp; the bypass switch is 5 x 4 um a
       side. The minimum reset time, 1 us after vdd is valid, is stated in the README. The powerup bench
       averages each gate over 41 LO periods before pre falls, since the LO ripples the gates as common
       mode (notes/powerup-gate-settling.md). The bench has no mismatch seed: the gate error is read
       directly instead of the offset it would cause.
     - powerup bench (rows powerup_gates, at most 5 mV, and powerup_residual); tt in CI, the other
       corners by ``make powerup-corners`` (runs/powerup-corners.txt): 0.49, 2.41, 3.00 and 0.09 mV at
       tt, ss_cold, ss_hot and ff_hot.
