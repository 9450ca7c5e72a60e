Design review
=============

The plan and the first cut were reviewed three times, and the drawn core with the model once more. The
plan's review found DR1 to DR8 before any circuit was drawn. A second review worked power-up through the
plan and the first cut (PU1). The review of the first cut at four corners found R1 to R9, with probes run
outside the project's benches, and the review of the drawn core and the model found R10 to R12. The
review of the plan beyond the specification found R13 to R17, and that of the drawn leaves R18 to R22. Each case
below names the test or run that covers it and that run's result.

Runs named here:

- run A: ``signoff run`` on both configurations in ``.ci/run`` on a clean clone (the README names the
  commit);
- run B: ``make powerup-corners`` (runs/powerup-corners.txt);
- run C: ``make dr2`` (notes/gm-length.md);
- run X: ``make crossings`` (runs/crossings.txt, CROSSING_JOBS=5);
- run L: ``signoff run signoff/alrmix_core.toml`` while the core was drawn (notes/cn-recentre.md);
- run D: ``.ci/run`` on a clean clone once the model, the logic bench, the reset test and the flow were
  in (the README names the commit), and run E, its repeat after the model fault was listed, with the
  same figures;
- run I: ``make iip3`` on the extracted core, transistors and model at tt, ss_hot and ff_hot
  (runs/iip3.txt);
- run M: the model bench at ss_cold on copies of the circuit (notes/iip3-ss-cold.md);
- run N: the model bench, and the transistors' two-tone once, at ss_cold and beside it on copies of the
  circuit with the threshold-referenced bias, to choose its feeds, the loads and the gm drain bias
  (notes/iip3-ss-cold.md);
- run L2: ``signoff extract`` and ``signoff run signoff/alrmix_core.toml`` while the core was redrawn
  as mirror-image halves and Cn re-centred (notes/cn-recentre.md);
- run I2, B2 and X2: ``make iip3`` at tt, ss_cold, ss_hot and ff_hot, ``make powerup-corners`` and
  ``make crossings`` (CROSSING_JOBS=2) on the circuits of the threshold-referenced bias and the mirrored
  core (runs/iip3.txt, runs/powerup-corners.txt, runs/crossings.txt);
- run P: the model bench's and the CI run's timing (notes/model-run-time.md, notes/ci-run-time.md);
- run G: ``.ci/run`` on a clean clone with those circuits, and run H, its repeat on the next commit (the
  README names both commits).
- run J: ``.ci/run`` on a clean clone once the bias, DAC and comparator were drawn (the README names
  the commit);
- run I3: ``make iip3`` at tt, ss_cold, ss_hot and ff_hot with the core, bias, DAC and comparator
  extracted (runs/iip3.txt);
- run Q: the attempts at the CI time on the circuits of run J (notes/ci-run-time.md);
- run K: ``.ci/run`` on a clean clone with KLU kept in the long decks, and run L, its repeat on the next
  commit (the README names both commits).
- run BK: the bank's design runs, ``signoff sim signoff/alrmix.toml cn_cal``, ``conv`` and ``noise`` on
  the extracted core at each step (notes/cn-bank.md);
- run T: ``make cn-table`` (runs/cn-table.txt) and run F: ``make cn-find`` (runs/cn-find.txt,
  runs/cn-temperature.txt), both on the circuits of run U;
- run S: ``signoff run`` on the bias's and the DAC's configurations, and ``signoff sim`` of the stability
  and start-up benches of signoff/alrmix.toml and benches/crossings.toml, while the bias was repaired
  (notes/bias-repairs.md);
- run O: ``make op-record`` (runs/op.txt) on the circuits of run U;
- run X3: ``make crossings`` (CROSSING_JOBS=4, runs/crossings.txt) on the circuits of run U;
- run I4: ``signoff sim`` of make iip3's configuration at tt with the bank in the core and the bias of
  run L, the bank's IIP3 cost (notes/cn-bank.md);
- run U: ``.ci/run`` on a clean clone with the bank and the bias repairs, and run V, its repeat after
  the bank's review (the README names both commits);
- run RL: ``signoff run`` on the coupling leaves' own configurations, signoff/alrmix_rfcouple.toml and
  signoff/alrmix_locouple.toml, once they were drawn (notes/rfcouple-layout.md, notes/locouple-layout.md);
- run GF: ``signoff sim ... conv --corner ff_hot`` on copies of the whole-circuit and macro
  configurations, one step at a time, and with two smaller Cs and the longer loads
  (notes/macro-gain-ff-hot.md);
- run MA: ``signoff run signoff/alrmix_macro.toml`` on commit c41de00, the drawn macro with the longer
  loads;
- run ML: ``make macro-leak`` (runs/macro-leak.txt) and run MF: ``make macro-figures``
  (runs/macro-figures.txt), both on the circuits of run MA;
- run W: ``.ci/run`` on a clean clone with the coupling networks drawn and the macro, and run W2, its
  repeat after the review's mends (the README names both commits).

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 35

   * - Case
     - Severity
     - Fix
     - Test or run, result
   * - DR1. Under constant-gm bias I·RL goes as 1/(mu·R). With a 0.76 V drop the IF common mode fell to
       about 0.65 V at ss_hot and 0.5 V at the ss, 105 C, 1.62 V, res-low crossing, where the comparator
       barely conducts and the gain collapses.
     - High
     - RL about 0.85 kohm (drop at most 0.55 V typical); a comparator that works from 0.75 V to
       vdd - 0.35 V, widened to vdd - 0.25 V after the first cut (notes/if-window.md).
     - conv at every corner (rows gain, if_window_low, if_window_high); comp at both ends of the
       window and every corner (rows comp_decide, comp_errors); the crossings (run X). Results: see the
       README (run A) and R1.
   * - DR2. At L = 0.15 um the gm pair's flicker noise is about 15 times its channel thermal noise over 1
       to 15 MHz, and a held switch passes it to the loads: the estimate reached about 23 dB.
     - High
     - gm L of 0.3 to 0.5 um, chosen on the noise bench with fT of at least 4 GHz; gm/ID 12 to 15.
     - notes/gm-length.md (run C): L = 0.3 um chosen, 9.1 mS, fT 7.2 GHz. Row nf at every corner: see R8.
   * - DR3. A plain search stops one-sided, up to a whole LSB below the comparator's trip point. With the
       LSB growing hot, a 4 um2 comparator pair and LO ripple that a coherent clock never averages, the
       residual reached 15 to 16 mV.
     - High
     - A half-LSB cell on while cal is high; LSB about 4 mV typical and at most 5.5 mV; comparator pair of
       at least 12 um2 with L at least 0.5 um.
     - trim, 10 seeds at every corner (rows offset_trimmed, trim_cycles, trim_range; run A). The logic
       bench (row logic_bench) holds a case 0.85 mV, a quarter LSB, either side of each of two code
       boundaries, among its 12 cases: no failure in run D. The model's search over 20 seeds at every
       corner (row offset_trimmed_model): worst 4.46 mV (ff_hot) in run D.
   * - DR4. Rb·Cc is 4 us, so a search released soon after power-up runs on gates at a few per cent of
       vbg.
     - High
     - A switch across each Rb, closed while pre is high.
     - powerup at tt in CI (rows powerup_gates, powerup_residual; run A) and at the other corners (run B).
   * - DR5. If the operating point and the ramp both end in the zero-current state, the start-up ratio
       reads about 1 with a dead core.
     - Medium
     - .nodeset on the on-state; row bias_alive holds the reference current above 1 uA.
     - startup at both ramps and every corner (rows bias_startup, bias_alive; run A). The planted
       start-up fault: see R6.
   * - DR6. An asynchronous reset released at the clock edge lets flops leave reset in different cycles,
       and d_cosim's event order hides it.
     - Medium
     - Assert asynchronously, release through two flops in alrmix_sar; trim releases rst_n mid-cycle.
     - tests/test_sar_cosim.py (releases 0.2 ns either side of an edge) passes in run A. The Icarus reset
       test (row logic_reset) starts from unknown state and asserts and releases rst_n 1 ns before, 1 ns
       after and exactly on either clock edge, in 40 cases: no unknown output in run D.
   * - DR7. ngspice gives a supplying source's current as negative, so mean(v·i) reads about -3 mW and
       always meets a 5 mW maximum.
     - Medium
     - power_mw = -mean(v(vdd)·i(vdd)).
     - tests/test_meas_tone.py, test_power_of_a_known_resistor_load_is_positive: passes.
   * - DR8. A trim run of at least 750 ns, 40 such runs, 120 model seeds, the flow and the layout checks
       came to about 32 minutes on 8 cores.
     - Medium
     - trim at most 650 ns; 20 model seeds; a core-second budget; the wall time of each configuration
       printed.
     - The wall times in run A's and run D's logs: see R7.

Review of power-up
------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 35

   * - Case
     - Severity
     - Fix
     - Test or run, result
   * - PU1. After a 100 ns supply ramp and a 1 us reset the search could run on half-charged gm gates:
       charging both Cc takes about 31 pC, and the first cut's vbg branch gave 22 uA, so the gates were
       318 mV short at tt when pre fell (181 mV at ss_cold after a first fix). The trim bench starts from
       the operating point and the start-up bench reads the bias 30 us after the ramp, so neither saw it.
     - High
     - gm replica feed 66 uA, vlo feed 32 uA over half the resistor, a start-up pull-down that starts the
       core within the ramp, a bypass switch of 5 x 4 um a side; minimum reset time 1 us after vdd is
       valid (README). After the signal path was resized the DAC's kick on vbp, as the pair turns on, left
       5.45 mV at ss_hot: the gm replica feed is now 104 uA into six fingers, so the kick comes earlier.
     - powerup (rows powerup_gates, at most 5 mV, and powerup_residual): tt in run A, the other corners
       in run B (notes/powerup-gate-settling.md). Gate error 0.75 mV at tt (run A) and 3.58, 2.19 and
       0.30 mV at ss_cold, ss_hot and ff_hot (run B); residual 1.13 to 2.22 mV. With the threshold-referenced bias (R10): gate error 0.03 mV at tt (run G) and 0.20, 0.23 and 0.06 mV at ss_cold, ss_hot and ff_hot (run B2); residual 0.87 to 1.79 mV.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 35

   * - Case
     - Severity
     - Fix
     - Test or run, result
   * - R1. At ss, 105 C, 1.62 V, res and cap low the first cut's IF common mode was 0.733 V, below the comparator's 0.75 V window, with 7.96 dB of gain.
     - High
     - vlo referred to the switch's own Vgs over an lvt diode; 640 ohm loads; LO divider at the switch gates (notes/linearity-headroom.md).
     - While converting, the IF common mode lies from 0.90 V (that crossing) to 1.64 V (ff, -40 C, 1.98 V, res high) and at least 0.318 V below the supply (ss_cold), so the comparator window's upper end moved from vdd - 0.35 V to vdd - 0.25 V (notes/if-window.md). Rows if_window_low and if_window_high on conv at every corner (run A). make crossings (run X, runs/crossings.txt, extracted core, final comparator): every row met at all six crossings, gain at least 9.48 dB, decision at most 7.26 ns. With the threshold-referenced bias (R10), run X2: every row met at all six crossings, IF common mode 1.08 to 1.46 V, gain at least 8.02 dB (ff_hot_low), and the transistors' IIP3 -4.07 dBm at ss, -40 C, 1.62 V, res low.
   * - R2. The transistor two-tone IIP3 was -5.8 dBm at tt and -9.4 dBm at ss_hot: the on switches ran in triode and the drains' LO ripple reached the gates as common mode.
     - High
     - Headroom restored (vlo, loads), 0.29 pF gate shunts, 40 x 3.5/0.35 um pair, 8-finger quad switches (notes/linearity-headroom.md).
     - make iip3 on the schematic core (commit fe3fcb1): -3.67, -3.65 and -3.39 dBm at tt, ss_hot and ff_hot. On the extracted core (run I): -4.87, -4.83 and -4.37 dBm, with the model, whose cubic term is fitted with the LO running, at -4.65, -5.00 and -4.45 dBm (0.22 dB apart at most). The -3 dBm aim stays listed in signoff/pending (iip3_transistors). The specification's row (model, -6 dBm) was then met at tt, ss_hot and ff_hot and missed at ss_cold: -8.91 dBm on the model and -9.39 dBm on the transistors, because the constant-gm bias ran the pair near weak inversion when cold. Five variants in run M traded it against headroom at ss_hot or the noise figure (notes/iip3-ss-cold.md). R10 closed it: -3.13, -4.35, -2.95 and -3.09 dBm on the transistors at tt, ss_cold, ss_hot and ff_hot (run I2), and the row met at every corner in run G.
   * - R3. The worst trimmed residual, 9.39 mV, was the comparator's own offset.
     - High
     - Input pair 8 x 6.5/0.5 um a side, latch NMOS 2 x 2.5/0.6 um, tail 1/0.5 um (notes/comp-offset.md).
     - Row comp_offset (30 samples, tt and ss_cold, at 0.75 V and vdd - 0.25 V): sigma 0.89 to 1.29 mV in run A. Row offset_trimmed: 3.60 mV worst of 40 seeds in run A, inside the 7.5 mV aim.
   * - R4. Neutralization does not raise the gain in this topology.
     - Low
     - None needed; docs/datasheet.md states what it buys.
     - lo_leak bench (signoff sim signoff/alrmix.toml lo_leak --corner tt, extracted core and its extracted bare twin): LO at the RF source -117.7 dBm with Cn, -101.3 dBm without, 16.4 dB less; on the mirrored core (R11) -149.3 against -104.5 dBm, 44.8 dB less. On the schematic core, where Cn equals Cgd by construction, it was -151.0 against -103.5 dBm.
   * - R5. Two review tables existed.
     - Low
     - One table, this file; the other was removed.
     - This file.
   * - R6. The start-up fault could not be planted: the core started from every ramp without its start-up device.
     - Medium
     - benches/startup_held.spice starts from the zero-current state with the supply up; row bias_alive_held; fault tests/faults/no_startup.patch.
     - notes/bias-startup-fault.md: 8.4 to 22 uA with the device, leakage level without it, at every corner; the fault runs in run A.
   * - R7. CI took 27.5 minutes for the schematic configuration alone.
     - Medium
     - rst_n released at 50 ns and the trim run ended at 470 ns, judged on continuous figures over 10 seeds (notes/trim-run-time.md); powerup ends at 1.53 us; each configuration's wall time printed.
     - Run A: 1999 s for signoff/alrmix.toml and 11 s for signoff/alrmix_core.toml. The powerup run started last, after the comparator's 120 offset runs, and ran alone for its last 11 minutes, so the configuration ends about 3 minutes over the 30-minute aim. Run D, with the model, its calibration, the logic bench, the reset test and the flow added and the power-up rows moved to the head of the project rows: 2154 s for signoff/alrmix.toml (spec 1722 s, faults 430 s) and 9 s for signoff/alrmix_core.toml, 36 minutes with the build. The model fault reruns the 4-run model bench, not model_cal's 80 runs. Run E: 2126 s and 9 s, 2166 s in all. CI stays over its aim and is listed in signoff/pending (ci_time); see R12.
   * - R8. The noise-figure estimate was 20.35 dB at ss_hot, and layout loses gain but not IF noise.
     - High
     - Pair area 49 um2 a side, quad headroom (notes/linearity-headroom.md).
     - Rows nf and gain on the extracted core in run A: 17.79 to 18.94 dB, worst at ss_hot; gain 9.33 to 10.73 dB, worst at ss_cold. With the threshold-referenced bias (R10), run G: nf 16.59 to 18.36 dB, worst at ss_hot; gain 8.84 to 11.94 dB, worst at ff_hot.
   * - R9. The neutralization null moves when the core is drawn.
     - High
     - Cn is a variable of layout/alrmix_core.tcl, swept on the extracted core and re-centred at 4.05 um (notes/cn-recentre.md).
     - Row core_isolation (run L and run A): 69.3 dB at tt, extracted core against its extracted bare twin. After the mirrored redraw and the new bias, re-centred at 4.08 um: 53.0 dB (run L2, run G).

Review of the drawn core and the model
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 35

   * - Case
     - Severity
     - Fix
     - Test or run, result
   * - R10. IIP3 at ss_cold was -8.91 dBm on the model and -9.39 dBm on the transistors against -6 dBm.
       The constant-gm bias gave the pair 0.76 mA there against 1.25 mA at tt, and raising the current
       with the loads unchanged took the headroom of the ss_hot crossing.
     - High
     - The gm replica and the switch replica are fed mostly from a threshold-referenced loop (Vgs/Rt of
       a long lvt device, with its own start-up), 13 units against 8 of the constant-gm mirror; loads of
       two 3.5 um halves (542 ohm at tt); the switch replica on a resistor, so the gm drains sit at 0.45
       to 0.51 V (notes/bias-threshold-loop.md). The pair carries 1.68 mA at ss_cold and 1.80 mA at tt.
     - Row iip3_model at every corner, worst -4.36 dBm (ss_cold), in run G. make iip3 (run I2):
       transistors -3.13, -4.35, -2.95 and -3.09 dBm at tt, ss_cold, ss_hot and ff_hot, the model within
       0.24 dB of them; the -3 dBm aim stays listed (iip3_transistors). Gain 8.84 dB (ff_hot) to 11.94 dB
       (ss_cold), nf at most 18.36 dB (ss_hot) and 4.07 mW at tt in run G. New rows bias_loop_startup and
       bias_loop_alive_held hold the loop's start-up (run G). Power-up at ss_cold, ss_hot and ff_hot
       (run B2): gate error at most 0.23 mV, residual at most 1.79 mV. Crossings (run X2): see
       runs/crossings.txt, with the two-tone at ss, -40 C, 1.62 V, res low. The planted fault
       gm_feed_half now keeps 7 of the 13 loop units and is caught by iip3_model (-7.91 dBm at ss_cold, run G).
       The attempts are recorded in notes/iip3-ss-cold.md (run N). With the bias, DAC and comparator drawn too (run I3): transistors
       -3.15, -4.39, -2.99 and -3.07 dBm, the model within 0.33 dB of them.
   * - R11. The drawn core was not mirror-symmetric: C(gp,dn) 5.22 fF against C(gn,dp) 2.77 fF, dp to
       vss 40.5 against 34.5 fF, glp to ifn 2.82 against gln to ifp 0.95 fF.
     - Medium
     - layout/alrmix_core.tcl draws one half and its mirror image, with dp, dn, gp, gn and ifp, ifn
       swapped; the LO pair, which no mirror can swap, is balanced by zones and twists; Cn re-centred at
       4.08 um (notes/cn-recentre.md).
     - Every pair of the ten ports matches its mirror pair within 0.3 fF or 5 %, the largest difference
       0.17 fF (run L2). Row core_isolation: 53.0 dB at tt (run L2, run G). LO at the RF source at tt
       (lo_leak bench, run of the circuits of run G): -149.3 dBm with Cn against -104.5 dBm without,
       where the asymmetric core gave -117.7 against -101.3 dBm.
   * - R12. CI took 35.4 minutes on 8 cores with about a quarter of them idle, mostly in the tail, and
       ``make test`` drew the core three times.
     - Medium
     - The GDS is a file target, drawn once a build; the model bench's runs start their windows 20 ns
       after the operating point and its sweeps have decks of their own on the bias voltages at rest
       (notes/model-run-time.md); the faults are listed longest first, and the drawn core's
       configuration and pytest run beside the whole circuit's.
     - Run G: 1903 s in all, signoff/alrmix.toml 1882 s (spec 1664 s, faults 217 s) and
       signoff/alrmix_core.toml 15 s beside it, against 2079 s in run F. The model bench took
       115 s a corner on average in run G, within its 180 s. Run H, the same on the next commit with the
       same circuits: 1778 s (spec 1554 s, faults 204 s). The power-up run, the longest, is started only after every locked row's runs have
       started, which the configuration cannot change, so the aim is met only narrowly and stays listed
       (signoff/pending, ci_time; notes/ci-run-time.md, run P). Run J, with the bias, DAC and comparator drawn: 2655 s for
       signoff/alrmix.toml (spec 2364 s, faults 290 s); the spec part's work grew from about 11,700 to
       16,000 core-seconds. Run Q: KLU with device bypass on every simulation gave 1764 s but voided the
       noise rows and some comparator runs and moved trim residuals by up to 0.13 mV and one final code,
       against 0.005 mV for the default tolerances (reltol 1e-4 references); the row order and trtol gave
       nothing; KLU alone in the long decks moves no figure beyond 0.004 dB and is kept. Run K: 2256 s in
       all (spec 1939 s, faults 284 s), every figure equal to run J's but iip3_model (0.0038 dB) and
       offset_untrimmed (0.0002 mV). Run L, its repeat: 2044 s, the same figures. The spec part's 13,900 core-seconds take 1740 s even if perfectly
       packed, so the aim is out of reach on 8 cores and stays listed as missed (ci_time). The power-up rows
       then moved to a configuration of their own that runs beside the whole circuit's. Run U, with the
       bank and the bias repairs: 2573 s (spec 1958 s, faults 593 s), 529 s over run L; run V, its
       repeat with the same figures: 2398 s (spec 1811 s, faults 564 s), 354 s over. Run W, with the
       coupling networks drawn and the macro's configuration beside the others: 2374 s (spec 1813 s,
       faults 537 s, the macro 271 s beside them); run W2, its repeat: 2656 s (spec 2032 s, faults
       600 s); listed (notes/ci-run-time.md).

Review of the plan beyond the specification and of the drawn leaves
--------------------------------------------------------------------

R16 and R17 concern parts that are not built yet (power-down and the LO buffer). They stay open until
those parts are built, and no run covers them here.

.. list-table::
   :header-rows: 1
   :widths: 30 8 27 35

   * - Case
     - Severity
     - Fix
     - Test or run, result
   * - R13. The least total LO at the RF pins cannot choose the bank code: one step moves the
       drain-to-gate path far less than the strays the code does not control.
     - High
     - make cn-find reads the LO at the RF source as a vector with the trim code forced to 0 and to 63,
       at two bank codes, and takes the code where the difference crosses zero (meas/cn_find.py,
       notes/cn-calibration.md).
     - Run F, whole circuit with the leaves extracted, three seeds: at tt the zero lies at 14.45 to
       14.51 and the found codes are 14, 14 and 15 against an iso optimum of 15 for each seed; at ss_cold
       7.92 to 8.01, found 8 against 9. Every part lands within one code. The LO at the RF source with the
       found code is -122.4 to -138.6 dBm at tt, against -125.7 to -134.0 dBm with the tt code held and
       -73.2 to -95.4 dBm with the bare core; at ss_cold the found code gives -127.1 to -136.3 dBm
       against -103.5 to -112.7 dBm held.
   * - R14. Mirror-routed RF and LO pairs couple differentially at the macro's top level.
     - High
     - RF on the south edge and LO on the north edge, with the LO coupling leaf at the LO edge; the
       switch-gate lines run down the axis and change sides once, half way (notes/macro-layout.md); the
       LO at the RF source on the extracted macro and its extracted bare twin, over seeds, as a recorded
       run that fails where the calibrated part lies less than 10 dB under its bare twin.
     - Run ML, three seeds at tt: cn_find's code is 14 for each part, the iso optimum of each; the LO at
       the RF source is -123.7, -132.3 and -127.5 dBm with it, against -74.6, -72.8 and -70.5 dBm on the
       bare macro, 49.1 to 59.5 dB under. With the tt code 15 held it is -103.3 to -117.3 dBm.
   * - R15. The bank's switches on the gate side lack drive at ss, -40 C, 1.62 V, and a loose
       2 pi f R C leaves a quadrature residual that no code cancels.
     - High
     - Switches on the drain side, lvt, 1.2 um a step for 2 pi f Ron Cu = 0.014 at that corner with the
       drain at its 0.56 V LO peak while converting; five bits cn0 to cn4 on alrmix_core, alrmix and the model; rows
       cn_improvement and cn_spare at every corner and at ss, -40 C, 1.62 V, cap low (notes/cn-bank.md).
     - Run T: best code 15 at tt (51.1 dB over the bare core), 9 at ss_cold (41.9 dB), 9 at ss_hot
       (45.4 dB), 21 at ff_hot (39.0 dB) and 20 at ss_cold_low (46.5 dB), at least 9 codes to spare; the
       rows in run U and run X3. The planted fault cn_bank_own_side (one half's bank on its own side's
       drain) is caught by cn_improvement (4.96 to 8.64 dB over the four corners in run U). The cost against the fixed Cn misses
       its budget: gain 9.73 against 10.44 dB and noise-figure estimate 17.95 against 17.14 dB at tt
       after three attempts (run BK), listed in signoff/pending.
   * - R16. Waking with a held code leaves the gates on Rb and Cc.
     - Medium
     - Part of power-down, not built yet.
     - None yet.
   * - R17. No ordinary LO buffer fits the 5 mW row.
     - Medium
     - Part of the LO buffer, not built yet.
     - None yet.
   * - R18. The start-up rows compared the end state with an operating point that carries the same
       fault, the held ratios had no row, and vbp was loaded lighter than the drawn DAC.
     - High
     - The start-up benches print the sense nodes sx and sy in the operating point and at the end,
       with rows below 0.1 V; the held ratios are rows (0.95 to 1.05); the bias's own configuration
       runs them at every corner; vbp loaded as the drawn DAC; Gear in the ramp deck
       (notes/bias-repairs.md).
     - Run S: sx at most 0.029 V and sy at most 0.022 V (ff_hot), held ratios 1.0000 at every corner;
       at the crossings sx at most 0.041 V (ff_cold_high). The rows in run U and run X3.
   * - R19. The bias's feedback loops had no stability row.
     - High
     - benches/stability.spice with meas/stability.py cuts each loop inside the extracted bias (Tian's
       method) and prints the smallest margin; the locked row bias_stability.
     - Run S: least margin 79.0, 79.9, 81.3 and 78.2 degrees at tt, ss_cold, ss_hot and ff_hot (the
       threshold loop each time), 78.3 degrees at the crossings. No compensation changed. The row in run
       U and run X3.
   * - R20. vdd - vlo was 0.225 V at ss, -40 C, 1.62 V, res low, against a 0.3 V budget.
     - Medium
     - The switch replica is fed half from the threshold loop and half through 22 kohm from vdd, so vlo
       follows vdd; row vlo_headroom at every corner and crossing.
     - Run S: at least 0.337 V at the four corners and 0.320 V at ss_cold_low. The rows in run U and
       run X3.
   * - R21. The coupling capacitors' bottom plates sit on the gates.
     - Medium
     - Each MIM's orientation is chosen in the schematic and the drawing together, with the reason
       beside the device: Cc's m3 bottom plate on the pad, where the 50 ohm source holds its substrate
       capacitance, and its top plate on the gate; Cl's bottom plate on the switch gate, which already
       carries Cs to vss, and its top plate on the pad; Cg's and Cs's bottom plates on vss.
     - Run RL: LVS of each leaf matches with the top plate first, so the drawing follows the
       schematic. In the extracted RF leaf rfp carries 0.151 pF to vss and gp 0.033 pF (wiring only);
       in the LO leaf glp carries 0.034 pF to vss beside Cs and lop 0.002 pF.
   * - R22. Reasons and figures that the files contradicted: XMN1's density, XMU0a's 640 ohm loads, the
       DAC bench's tt reference at every corner, the datasheet's Cn, gm/ID and pair current.
     - Low
     - XMN1's comment gives the core's own operating point; XMU0a cites the 542 ohm loads; the DAC
       bench takes its reference from the bias at each corner; the core's comment and the datasheet
       take the pair's current and gm/ID from runs/op.txt and Cn from the bank's design.
     - Run S: DAC LSB 2.81, 1.89, 3.31 and 3.97 mV at tt, ss_cold, ss_hot and ff_hot. Run O, schematic
       core: 0.98 mA a side at gm/ID 12.5 at tt (0.81 to 1.10 mA over the corners).
   * - The extracted macro's noise-figure estimate was 20.19 dB at ss_hot: the vdd ring lay over the RF
       gate sheets.
     - High
     - Rings clear of the sheets; Cg 0.26 pF (notes/macro-noise-ss-hot.md).
     - Row macro_nf: 19.92 dB at ss_hot in run Y (README).
