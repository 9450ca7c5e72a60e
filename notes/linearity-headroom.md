# Linearity, noise and headroom of the signal path (R1, R2, R8)

## Mechanism

The first cut lost IIP3 in two places, found with a short two-tone probe (10 MHz spacing, schematic, one
corner a run):

- Headroom. vlo came from a switch replica over a resistor tied to ground, so it stayed at 1.50 V at ss_hot
  while the IF common mode fell to 0.97 V. With 0.44 V of LO a side the on switches ran in triode and the gm
  drains followed the IF. Halving the loads alone (IF at 1.29 V) moved ss_hot from -9.6 to about -3 dBm.
- Common mode through the neutralizing capacitors. With the headroom restored, IIP3 still stopped near
  -3 dBm at ss_hot and -4.3 dBm at ff_hot. The gm drains ripple about 0.2 V at twice the LO, and Cgd plus Cn
  carry that ripple to both gates as common mode, which the pair's second-order term mixes into the
  differential path. Removing Cn gained 1.6 to 3.5 dB, and the gm pair alone with its drains held gave
  +9 dBm. Cn stays (it is the technique), so the gates get a shunt capacitor instead.

## Choices

| item | first cut | now | reason |
|---|---|---|---|
| gm pair | 32 x 3/0.3 um | 40 x 3.5/0.35 um a side | 1.7x the area for flicker, gm/ID ~14 |
| quad | 4 x 5/0.15 um | 8 x 5/0.15 um | lower source impedance, lower Vgs |
| loads | 850 ohm | 640 ohm | IF common mode up 0.15 to 0.24 V |
| LO at the switch gates | 0.44 V peak | 0.28 V peak (Cl 1 pF, Cs 0.45 pF) | triode at the LO peak |
| gm gates | | 0.29 pF shunt a side | divides the drains' common mode |
| vlo | switch replica over 72 um Rsw | switch replica over an lvt diode | gm drains 0.50 to 0.58 V at every corner |
| Cn | 3.25 um | 3.96 um | iso null at tt for the wider pair |
| DAC unit | 8/2 um | 10.6/2 um | 2·Iu·RL stays near 3.4 mV |

## Attempts that failed

- vlo as vdd minus 0.5 x a replica of the load drop (resistor from vdd over a mirrored sink). It tracked
  the IF at ss_hot but kept vlo at 1.60 V at ff_hot, where the switches ran in triode again (-7.3 dBm), and
  left the drains at 0.32 V at the res-low crossing. Fixed by referring vlo to the switch's own Vgs over a
  diode whose voltage varies little across corners.
- Diode of nominal nfet_01v8 (4/1 um): 0.65 to 0.8 V, drains at 0.7 to 0.98 V. Fixed with an lvt diode in
  weak inversion.
- Full LO swing with the new bias helped ff_hot (+0.7 dB) and cost tt and ss_hot 1.5 to 2.5 dB (triode).
  The 0.45 pF divider is the compromise.
- L = 0.4 um with 64 fingers: -6.4 dBm at tt and ss_hot with the larger LO, and 0.2 to 0.7 dB below L = 0.35
  with the divider, for 0.8 dB less gain.
- A 0.6 pF gate shunt cost 1 dB of gain for no more IIP3 than 0.29 pF.

## Results (schematic)

Gain and power: `signoff sim signoff/alrmix.toml conv --corner tt,ss_cold,ss_hot,ff_hot`. Noise: the same with
the noise bench. The common-mode and drain voltages are from a .op of the same circuit at each corner (LO at
rest, code 32); at the res-low crossing only that .op was run, so its gain and noise are not given.

| corner | gain (dB) | power (mW) | nf estimate (dB) | IF common mode (V) | gm drains at rest (V) |
|---|---|---|---|---|---|
| tt | 10.24 | 2.85 | 17.17 | 1.40 | 0.54 |
| ss_cold | 8.95 | 1.58 | 17.20 | 1.35 | 0.58 |
| ss_hot | 9.87 | 2.52 | 18.29 | 1.15 | 0.50 |
| ff_hot | 10.55 | 4.96 | 17.65 | 1.41 | 0.51 |
| ss, 105 C, 1.62 V, res low | | 4.41 | | 0.99 | 0.53 |

IIP3 (`make iip3`, runs/iip3.txt, -30 and -25 dBm a tone): -3.67 dBm at tt, -3.65 dBm at ss_hot and
-3.39 dBm at ff_hot, with IM3 slopes of 3.11, 3.14 and 3.29.

## Open

- Gain at ss_cold is 8.95 dB, under the 9.5 dB aim for the schematic, with ~1.5 dB still to lose in layout.
- The IF common mode at ss_cold is 1.35 V, above vdd - 0.35 V = 1.27 V, and the code at either end moves it
  by a further ~50 mV. The first cut was already at 1.25 V. The load drop spreads 2.3x between ss_cold and
  the res-low crossing under constant-gm bias, which is wider than the 0.75 V to vdd - 0.35 V window allows
  at 1.62 V, so the window needs a bias with a narrower I·RL spread or a comparator and DAC that work higher.
  The comparator was shown to work higher, and the window now ends at vdd - 0.25 V (notes/if-window.md).
- IIP3 misses -3 dBm by 0.39 to 0.67 dB.
