# Bias: a threshold-referenced share for the gm pair

The constant-gm core set the gm pair's current as 1/(mu·Rs^2). At ss_cold that is 61 % of its tt value,
and the pair ran near weak inversion (gm/ID 18.5, Vov 47 mV at rest), which cost IIP3 there
(notes/iip3-ss-cold.md). The bias now feeds the gm replica and the switch replica mostly from a second,
threshold-referenced loop, whose current is Vgs/Rt of a long lvt device and changes little across the
corners.

## Circuit

- Threshold loop: MTA (lvt, 8/2 um) sets vtx to its own Vgs, the follower MTB holds that across Rt
  (res_high_po, 0.35/60 um), and the lvt PMOS diode MT1 mirrors the current back into MTA through MT2.
  It runs at 9.4 uA at tt and ss_cold, 7.8 uA at ss_hot and 9.4 uA at ff_hot: the threshold rises at
  cold about as fast as the resistor does. The lvt devices leave MTB 0.22 V of drain and MT2 0.33 V at
  ss_cold with 1.62 V, which a nominal-Vt loop did not (0.07 V).
- Its start-up: a weak pull-up on sy, a sense device on vty (about 1 V when the loop runs), and a
  pull-down on vbt while sy is high. A sense device on vtx did not turn on at ss_cold, so the pull-down
  stayed on and the loop ran at 80 uA.
- gm replica feed: 8 constant-gm units (16 uA at tt) and 13 loop units (122 uA). The constant-gm share
  keeps some of the gain's tracking of RL/Rs and gives the hot corners their share of current.
- Switch replica feed: 2 constant-gm units and 4 loop units, about the gm replica's proportions, so vlo
  follows the quad's current.
- The switch replica now sits on a resistor (res_high_po, 1.41/45.6 um) in place of the lvt diode. Fed
  mostly from the loop, it holds the gm drains at 0.45 to 0.51 V at every corner. The diode sat at
  0.58 V at ss_cold and took the quad's headroom there.
- Loads: two series halves of 5.73/3.5 um a side, 542 ohm at tt. The schematic now shows the two halves,
  because the drawn halves carry two heads each: with a single 7.8 um resistor in the schematic, the
  drop across the loads at ss_cold was about 14 % smaller on the schematic than on the extracted core
  (model bench, IF common mode at rest 1.14 against 1.08 V).

The replica cascode XMC grew from 12 to 16 um with the replica's current. At 12 um it sat at the edge
of triode at ff_hot, and every DC point of the model bench's sweeps there needed gmin stepping (the core
block took 110 s in place of 10 s).

## Over temperature and process

Figures from the model bench (pair current as fitted with the LO running, IF common mode and gm drain
at rest, IIP3) and the conv bench (gain), whole circuit with the extracted core, against the
constant-gm bias as it was:

| corner | pair current, constant-gm / now (mA) | IF common mode at rest, constant-gm / now (V) | gm drain now (V) | gain, constant-gm / now (dB) | IIP3 model, constant-gm / now (dBm) |
|---|---|---|---|---|---|
| tt | 1.25 / 1.80 | 1.36 / 1.31 | 0.47 | 10.54 / 10.44 | -4.65 / -3.27 |
| ss_cold | 0.76 / 1.68 | not recorded / 1.12 | 0.45 | 9.33 / 11.94 | -8.91 / -4.36 |
| ss_hot | 1.24 / 1.47 | 1.10 / 1.15 | 0.45 | 10.12 / 9.06 | -5.00 / -2.93 |
| ff_hot | 2.02 / 1.95 | 1.35 / 1.51 | 0.51 | 10.73 / 8.84 | -4.45 / -3.33 |

The constant-gm figures are those of the earlier runs/iip3.txt, notes/iip3-ss-cold.md and run D of the
README. The new ones are from run G of the README, the clean-clone CI run of 8513ada. Power at tt is now
4.07 mW, against 2.94 mW.

- Current: the pair now carries 1.47 to 1.95 mA over the four corners, where constant gm gave 0.76 to
  2.02 mA. At ss_cold it is 2.2 times the constant-gm current.
- Gain: the constant-gm bias held gain as RL/Rs, 9.3 to 10.7 dB. The loop's current does not follow
  1/Rs, and the loads are shorter, so the gain now spans 8.8 dB (ff_hot, res low) to 11.9 dB (ss_cold),
  at least 8 dB at every corner. The constant-gm share keeps the hot corners above that.
- IF common mode: 1.10 V (ss_cold) to 1.50 V (ff_hot) while converting (conv), inside the comparator's
  window at every corner. The drop is largest at ss_cold now, where the constant-gm bias had its smallest.
