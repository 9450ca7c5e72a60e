# Trim DAC layout

The DAC is drawn by layout/alrmix_dac.tcl. Its 64 unit sources (63 for the code and the half-LSB cell)
sit in a 4 x 16 array inside a ring of 44 dummy units, all in one n-well. Bit 5 takes the checkerboard,
bit 4 every fourth cell of the rest, and bits 0 to 3 take point-symmetric pairs about the centre. Bit 0
and the half-LSB cell share the pair next to the centre. Each active row carries the seven source nets on
m2 over the diffusion and joins m3 straps on the right. Below the array, one slice a bit holds the P and
N switches over their two drivers, and ifp and ifn run side by side on two tracks of equal length.

DRC is clean in KLayout and Magic, and LVS matches 106 devices and 12 ports.

## Bench without the quad's current

The first sweep of benches/dac.spice read a few nanovolts between codes. The DAC only lifts the IF nodes
against the quad's pull, and with the loads alone the sources had no headroom (s5 sat at vdd). The bench
now sinks 1 mA a side, which puts the IF common mode near the 1.30 V of the whole circuit at tt.

## Extracted against schematic

Wiring from the extraction, against the estimates that the schematic carried before:

| net | estimate | extracted |
|---|---|---|
| ifp | 30 fF | 33.8 fF |
| ifn | 30 fF | 38.6 fF |
| s0 to s5 | 3 to 34 fF | 68 to 158 fF |
| sh | 3 fF | 63 fF |
| vbp | 60 fF | 220 fF |

The source nets are larger because every one runs across all four active rows. ifn carries one switch
drain more than ifp (the half-LSB switch) and is the track next to the array's lowest vdd bar.

DNL of the dac bench, 20 mismatch samples a corner (signoff/alrmix_dac.toml), worst sample:

| corner | schematic | extracted | LSB, extracted |
|---|---|---|---|
| tt | 0.331 LSB | 0.271 LSB | 2.85 to 2.97 mV |
| ss_cold | 0.388 LSB | 0.318 LSB | 3.14 to 3.29 mV |
| ss_hot | 0.282 LSB | 0.231 LSB | 3.39 to 3.50 mV |
| ff_hot | 0.285 LSB | 0.233 LSB | 2.55 to 2.64 mV |

Trim bench at tt with 4 mismatch samples (signoff/alrmix.toml). The extracted run has the drawn core and
the drawn DAC; --schematic has neither.

| figure | schematic | extracted | datasheet, run G, worst of 10 at tt |
|---|---|---|---|
| untrimmed_mv | 0.99, 2.53, 4.48, 4.11 | 8.34, 3.06, 3.19, 7.24 | 8.53 |
| residual_mv | 2.27, 0.54, 1.28, 0.90 | 0.82, 0.27, 0.23, 1.21 | 2.94 |
| spare_codes | 31, 31, 30, 28 | 28, 30, 31, 29 | 28 |
| cycles | 8 | 8 | 8 |

The samples do not pair up between the two columns. The extracted netlist lists its devices in another
order, so a seed hands each device a different draw. With mismatch off the two views agree:

- dac bench at tt: DNL 0.0005 LSB, INL 0.0015 LSB and an LSB of 2.8929 mV in both, since a
  capacitance-only extraction moves no operating point.
- trim bench at tt: untrimmed 1.304 mV on the schematic and 1.290 mV extracted, residual 1.303 and
  1.288 mV, final code 32 in both.

No figure moved by more than its margin, so the layout was kept as drawn.
