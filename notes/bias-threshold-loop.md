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
- Loads: two series halves of 5.73/3.5 um a side, 542 ohm at tt. The schematic now shows the two halves:
  the drawn halves carry two heads each, and a single 7.8 um resistor in the schematic read about 14 %
  below the extracted pair.

The replica cascode XMC grew from 12 to 16 um with the replica's current. At 12 um it sat at the edge
of triode at ff_hot, and every DC point of the model bench's sweeps there needed gmin stepping (the core
block took 110 s in place of 10 s).

## Over temperature and process

Operating point with the LO at rest (schematic netlists, the dcop probe below), against the constant-gm
bias as it was:

| corner | pair current, constant-gm (mA) | pair current now (mA) | gm/ID now | IF common mode, was / now (V) | gm drain now (V) |
|---|---|---|---|---|---|
| tt | 1.41 | 1.96 | 12.5 | 1.40 / 1.31 | 0.47 |
| ss_cold | 0.86 | 1.77 | 14.7 | 1.35 / 1.12 | 0.45 |
| ss_hot | 1.40 | 1.63 | 11.5 | 1.15 / 1.15 | 0.45 |
| ff_hot | 2.26 | 2.20 | 10.7 | 1.41 / 1.51 | 0.51 |

At the crossings the pair carries 1.67 to 2.46 mA, the IF common mode lies from 1.10 V (ss, -40 C, res
low) to 1.49 V (ff, -40 C, 1.98 V, res high), and the gm drains from 0.42 V (sf_hot) to 0.50 V.

The probe is a whole-circuit operating point (LO and RF at rest, code 32), `signoff sim` with
`--schematic` on a deck kept outside the project; the IF common mode of the extracted core while
converting is in the table below.

CONVERTING_TABLE
