# Review table

The plan's design review found eight faults before any circuit was drawn. Each is stated below with the
test or run that shows its fix, and that run's result. Figures name the bench and corner that made them.
Rows marked "due" wait for a part that is not built yet and stand in signoff/pending.

| finding | test or run | result |
|---|---|---|
| DR1. Under constant-gm bias I·RL goes as 1/(mu·R), so with a 0.76 V drop the IF common mode fell to ~0.65 V at ss_hot and ~0.5 V at the ss, 105 C, 1.62 V, res-low crossing, where the comparator barely conducts and the gain collapses. Fixed with RL ~0.85 kohm (drop <= 0.55 V typical) and a comparator that works from 0.75 V to vdd - 0.35 V. | conv at ss_hot (row gain, every corner); comp bench at cmsel = 0 (0.75 V) and 1 (vdd - 0.35 V), every corner (rows comp_decide, comp_errors); the crossing run | RESULT_DR1 |
| DR2. At L = 0.15 um the kit's gm flicker noise is ~15x the channel thermal noise over 1 to 15 MHz, and a held switch passes it straight to the loads: the noise-figure estimate reaches ~23 dB against 20 dB. Fixed with gm L of 0.3 to 0.5 um chosen on the noise bench with fT >= 4 GHz kept, and gm/ID 12 to 15 to keep IIP3. | notes/gm-length.md (DC sweep of the pair at tt for three lengths, make dr2); noise bench (row nf, every corner) | RESULT_DR2 |
| DR3. A plain search stops one-sided, up to a whole LSB below the comparator's trip point; with the LSB growing ~1.3x hot, a 4 um2 comparator pair and LO ripple that a coherent clock never averages, the residual reached 15 to 16 mV. Fixed with a half-LSB cell on while cal is high, an LSB of ~4 mV typical and <= 5.5 mV worst, and a comparator pair of >= 12 um2 with L >= 0.5 um. | trim bench, 10 seeds at every corner (rows offset_trimmed, trim_cycles, trim_range); a logic-bench case within a quarter LSB of a code boundary in both directions | RESULT_DR3 |
| DR4. Rb·Cc is 4 us, so a search released soon after power-up runs on gates at a few per cent of vbg and finds a code that is wrong once the bias settles. Fixed with a switch across each Rb, closed while pre is high. | powerup bench at tt in CI (rows powerup_gates, powerup_residual); the other corners by make powerup-corners | RESULT_DR4 |
| DR5. If both the operating point and the ramp end in the zero-current state, the start-up ratio reads ~1 with a dead core. Fixed with .nodeset on the on-state and a second row, bias_alive, holding the reference current above 1 uA. | startup bench at both ramps and every corner (rows bias_startup, bias_alive); a planted fault that removes the start-up device | RESULT_DR5 |
| DR6. An asynchronous reset released at the clock edge lets flops leave reset in different cycles, and d_cosim's event order hides it. Fixed with a two-flop synchroniser in alrmix_sar, and a trim bench that releases rst_n mid-cycle. | tests/test_sar_cosim.py (releases 0.2 ns either side of an edge, in d_cosim); the Icarus reset test | RESULT_DR6 |
| DR7. ngspice reports a supplying source's current as negative, so mean(v·i) reads ~-3 mW and always meets a 5 mW maximum. Fixed with power_mw = -mean(v(vdd)·i(vdd)). | tests/test_meas_tone.py, test_power_of_a_known_resistor_load_is_positive (1.8 V on 1 kohm gives +3.24 mW; the opposite sign gives -3.24 mW) | passes |
| DR8. A trim run of >= 750 ns with the LO running, 40 such runs, 120 model seeds, the flow and the layout checks came to ~32 minutes on 8 cores. Fixed with trim <= 650 ns, 20 model seeds, a core-second budget and a printed wall time for each configuration. | the CI log's wall time for signoff/alrmix.toml against the 30-minute aim | RESULT_DR8 |
