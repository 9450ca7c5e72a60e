# Cn bank: design, centring and cost

Each neutralizing capacitor is a fixed MIM (2.87 um, 18.6 fF at tt) in parallel with a five-bit bank
from the gate to the opposite drain. Both halves take one code (cn4..cn0), so the core stays a mirror
image. The figures below are `signoff sim signoff/alrmix.toml cn_cal --corner C` on the extracted core
(coupling networks as schematics), run in this order while the bank was designed.

## Unit, switch and node

- Unit: the gate-source and gate-drain overlap of an off nfet_01v8 (gate on the bit's node, both strips
  on the gate net). It gives 0.49 fF/um and moves under 1.5 % over process and temperature, where the MIM
  moves by 18 %. A minimum MIM (2.76 fF at tt) is five times the step.
- Step: 1.1 um, 0.54 fF, 1.5 % of the null. The extracted bank moves the null by 0.54 fF a code (codes
  8 to 21 for the MIM's +-18 %), so 31 codes cover 46 % of the null and the tt code (15) leaves 22 % on
  either side.
- Switch: nfet_01v8_lvt on the drain side, 1.2 um a step. At ss, -40 C, 1.62 V the drain peaks at
  0.56 V while converting (v(dn) saved in a copy of the conv deck, `signoff sim signoff/alrmix.toml conv
  --corner ss_cold` on the circuits of run U; 0.72 V at ff_hot). There an lvt switch has 2.1 kohm um,
  so 2 pi f Ron Cu = 0.014.
- Node DC path: a diode-connected nfet (0.42/1 um) to vss. It carries 0.16 uA at 0.5 V
  even at ff, 105 C, so an on bit steals no drain current.
- Switch gates are fed through 9.7 kohm at tt (res_high_po, 0.35 x 9 um). The on channel then rides on the
  drain instead of loading it at 2.45 GHz.

## Layout

The bank is one row under the gm row in each half, single-finger units with their own rings. From the
axis outward each bit is its diode, its gate resistor, its switches and its units. gp and dn run over the
diffusion, vss and the bit's node under the row, the switch gates and the five code tracks above it. The
units are drawn upside down so that their gates reach the node track below. The code tracks cross the
axis and carry the cn0..cn4 labels at the left end. DRC and LVS are clean
(`signoff run signoff/alrmix_core.toml`).

When the gate resistors went in, LVS found one switch-gate net of each half merged with gp: bit 3's m3
feed from the resistor's lower head fell on the gp drop from the fixed MIM. The row now starts 1.6 um from
the axis, which leaves every m3 feed at least 0.3 um clear of both drops.

## Centring and the carry into bit 4

| step | change | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| 1 | 24 fF MIM, 0.74 fF step, schematic core | 14 / 39.0 dB | 7 / 41.2 | 7 / 38.0 | 20 / 36.8 |
| 2 | same, extracted | 6 / 40.0 | 0 / 45.9 | 0 / 37.4 | 12 / 38.1 |
| 3 | 17.2 fF MIM | 16 / 36.8 | 10 / 36.8 | 10 / 31.5 | 20 / 34.1 |
| 4 | 0.54 fF step, gate resistors | 20 / 46.5 | 11 / 41.0 | 11 / 39.9 | 25 / 44.7 |
| 5 | 19.6 fF MIM | 13 / 55.0 | 6 / 40.5 | 7 / 40.1 | 22 / 42.7 |
| 6 | units upside down | 14 / 51.8 | 7 / 49.1 | 7 / 43.2 | 23 / 40.0 |
| 7 | bit 4 units 10.8 um | 13 / 44.8 | 6 / 39.8 | 7 / 45.4 | 19 / 46.2 |
| 8 | 18.6 fF MIM | 15 / 49.0 | 8 / 41.3 | 9 / 41.9 | 21 / 42.7 |

Best code / improvement over the bare core. The extraction adds about 6 fF of drawn gate-to-drain
coupling, which step 3 took out of the MIM.

At steps 3 to 6 the carry from code 15 to 16 went backwards: at ss_cold and ff_hot code 16 isolated
better than 15 on the far side of the null, so bit 4 was worth 13 to 14 steps. Each unit of the lower
bits brings its own edge capacitance and node wiring, which a wider unit does not. Bit 4's two units went
from 8.8 to 10.8 um (switches 9.6 to 11.7 um), and the carry is monotonic at every corner since step 7.

## Cost against the fixed Cn (not met)

The budget at tt, extracted, against the fixed 4.08 um Cn of run L (gain 10.44 dB, noise-figure estimate
17.14 dB): gain at most 0.3 dB lower, noise figure at most 0.2 dB higher, IIP3 within 0.3 dB. Three
attempts (`signoff sim signoff/alrmix.toml conv --corner tt` and `noise --corner tt`, each at its tt
best code):

| attempt | bank | gain | nf |
|---|---|---|---|
| 1 | 0.74 fF step, switch gates on the code lines (step 3) | 9.60 dB | 18.12 dB |
| 2 | 0.54 fF step, 9.7 kohm gate feed (step 5) | 9.76 dB | 17.92 dB |
| 3 | units upside down, each node one track (step 6) | 9.81 dB | 17.86 dB |
| as built | bit 4 widened, 18.6 fF MIM (step 8) | 9.73 dB | 17.95 dB |

The two-tone IIP3 of the transistors at tt, as built, is -3.55 dBm against -3.15 dBm for the fixed Cn
(make iip3's configuration, `signoff sim build/iip3.toml iip3 --corner tt`, run I4 of
doc/design_review.rst, against run I3), 0.40 dB lower. It was not measured for the three attempts. All
of these runs used the bias of run L, the one the fixed-Cn figures were made with.

Schematic variants at tt placed the loss on the drains, not the gates: removing the bank's switch
junctions gained 0.1 dB, a bank that loads only the gates (drains disconnected) cost 0.03 dB, and the
gate feed gained 0.2 dB. The extracted drains carry 23 fF more wiring than the fixed-Cn core (106
against 83 fF), from the row's dn track and drop, and each on bit hangs its node (8 to 15 fF of wiring
before step 6) on the drain through its switch. The switches cannot shrink below the 2 pi f Ron Cu
bound, and the range cannot shrink below +-22 % of the null. The miss stays in signoff/pending
(cn_bank_cost) with the built figures.
