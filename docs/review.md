# Review table

The plan's design review found eight faults before any circuit was drawn. Each is stated below with the
test or run that shows its fix, and that run's result. Figures name the bench and corner that made them; runs A, B and C are those named above the README's
results table.
Rows marked "due" wait for a part that is not built yet and stand in signoff/pending.

| finding | test or run | result |
|---|---|---|
| DR1. Under constant-gm bias I·RL goes as 1/(mu·R), so with a 0.76 V drop the IF common mode fell to ~0.65 V at ss_hot and ~0.5 V at the ss, 105 C, 1.62 V, res-low crossing, where the comparator barely conducts and the gain collapses. Fixed with RL ~0.85 kohm (drop <= 0.55 V typical) and a comparator that works from 0.75 V to vdd - 0.35 V. | conv at ss_hot (row gain, every corner); comp bench at cmsel = 0 (0.75 V) and 1 (vdd - 0.35 V), every corner (rows comp_decide, comp_errors); the crossing run | gain 10.69 dB at ss_hot, the worst corner (run A, see the README); the comparator decides in <= 1.95 ns with no wrong decision at both ends of the window and every corner (run A). The crossing run is not done yet: due, in signoff/pending as crossings. |
| DR2. At L = 0.15 um the kit's gm flicker noise is ~15x the channel thermal noise over 1 to 15 MHz, and a held switch passes it straight to the loads: the noise-figure estimate reaches ~23 dB against 20 dB. Fixed with gm L of 0.3 to 0.5 um chosen on the noise bench with fT >= 4 GHz kept, and gm/ID 12 to 15 to keep IIP3. | notes/gm-length.md (DC sweep of the pair at tt for three lengths, make dr2); noise bench (row nf, every corner) | L = 0.3 um chosen (notes/gm-length.md, run C): 9.1 mS, fT 7.2 GHz, IIP3 11.7 dBm implied by the DC curve. The row nf is missed at ss_hot, 20.35 dB (run A; 18.17 dB at tt), and stands in signoff/pending with that figure. |
| DR3. A plain search stops one-sided, up to a whole LSB below the comparator's trip point; with the LSB growing ~1.3x hot, a 4 um2 comparator pair and LO ripple that a coherent clock never averages, the residual reached 15 to 16 mV. Fixed with a half-LSB cell on while cal is high, an LSB of ~4 mV typical and <= 5.5 mV worst, and a comparator pair of >= 12 um2 with L >= 0.5 um. | trim bench, 10 seeds at every corner (rows offset_trimmed, trim_cycles, trim_range); a logic-bench case within a quarter LSB of a code boundary in both directions | met: worst residual 9.39 mV of 40 seeds (ss_cold seed 9), 8 cycles every seed, >= 11 codes to spare (run A). The residual is the comparator's own offset, larger than the plan's 1.2 mV sigma. The logic-bench case is due with the logic bench (signoff/pending: logic_bench). |
| DR4. Rb·Cc is 4 us, so a search released soon after power-up runs on gates at a few per cent of vbg and finds a code that is wrong once the bias settles. Fixed with a switch across each Rb, closed while pre is high. | powerup bench at tt in CI (rows powerup_gates, powerup_residual); the other corners by make powerup-corners | met: gate error 0.49 mV at tt (run A) and 2.41, 3.00 and 0.09 mV at ss_cold, ss_hot and ff_hot (run B, runs/powerup-corners.txt); residual 1.09 to 1.90 mV. It took a stronger start-up, a wider bypass switch and larger replica feeds (notes/powerup-gate-settling.md). |
| DR5. If both the operating point and the ramp end in the zero-current state, the start-up ratio reads ~1 with a dead core. Fixed with .nodeset on the on-state and a second row, bias_alive, holding the reference current above 1 uA. | startup bench at both ramps and every corner (rows bias_startup, bias_alive); a planted fault that removes the start-up device | met: ratio 0.9989 to 1.0001 and reference current >= 8.67 uA at both ramps and every corner (run A). The planted start-up fault is due: on a copy without the start-up device the core still started from the ramp, so the bench needs a case it cannot start from alone (signoff/pending: fault_startup). |
| DR6. An asynchronous reset released at the clock edge lets flops leave reset in different cycles, and d_cosim's event order hides it. Fixed with a two-flop synchroniser in alrmix_sar, and a trim bench that releases rst_n mid-cycle. | tests/test_sar_cosim.py (releases 0.2 ns either side of an edge, in d_cosim); the Icarus reset test | tests/test_sar_cosim.py passes in CI (run A's pytest). The Icarus reset test is due (signoff/pending: logic_reset). |
| DR7. ngspice reports a supplying source's current as negative, so mean(v·i) reads ~-3 mW and always meets a 5 mW maximum. Fixed with power_mw = -mean(v(vdd)·i(vdd)). | tests/test_meas_tone.py, test_power_of_a_known_resistor_load_is_positive (1.8 V on 1 kohm gives +3.24 mW; the opposite sign gives -3.24 mW) | passes |
| DR8. A trim run of >= 750 ns with the LO running, 40 such runs, 120 model seeds, the flow and the layout checks came to ~32 minutes on 8 cores. Fixed with trim <= 650 ns, 20 model seeds, a core-second budget and a printed wall time for each configuration. | the CI log's wall time for signoff/alrmix.toml against the 30-minute aim | met: signoff/alrmix.toml took 1618 s of wall time in run A, and .ci/run 27.5 minutes in all (clone to last line), against the 30-minute aim. The four-corner trim (40 runs of ~170 s) is most of the work; the powerup run (668 s) starts last and sets the end. |
