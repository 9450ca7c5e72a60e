# Alrmix

Alrmix is a 2.45 GHz double-balanced active down-conversion mixer IP on SKY130 (sky130A, 1.8 V devices)
for the receiver of an industrial sensor node. It runs from one 1.62 to 1.98 V supply over -40 to 105 C,
converts a 2.45 GHz RF input with a 2.44 GHz LO to a 10 MHz IF, and trims its own IF offset at start-up.

The transconductor is a grounded-source nfet_01v8 pair with cross-coupled neutralizing capacitors: a
cap_mim_m3_1 from each gm gate to the opposite drain cancels the differential gate-drain feedthrough, so
little LO leaks back towards the antenna. A switching quad with res_high_po loads follows, biased by a
constant-gm replica generator. A 6-bit PMOS current-steering DAC, a StrongARM comparator and a
SystemVerilog successive-approximation search null the IF offset after reset.

## Block diagram

```
            vdd --RL--+------------ ifp --+-- 1 pF --+    comparator --- cmp ---> search (SV)
            vdd --RL--+--+--------- ifn --+          |    (StrongARM,          |  clk 20 MHz, rst_n
                      |  |  DAC: 63 Iu steered by d[5:0] ---+   clk, cal)        |
  lop --Cl--+      +--+--+--+                       d[5:0] <--------------------+ cal, pre, done
  lon --Cl--+--Rl--+  quad  |  sources on the gm drains dp, dn
            |      +--+--+--+
  rfp --Cc--+-gp--+  dp|  |dn          Cn: gp -> dn and gn -> dp
  rfn --Cc--+-gn--+- M1 (gp, dp)  M2 (gn, dn), sources at vss
            Rb    | (a switch across each Rb closes while pre is high)
  bias: constant-gm core (res_high_po Rs) and start-up -> vbg (Rb), vlo (Rl), vbp (DAC)
```

| cell | file | ports |
|---|---|---|
| alrmix | ip/alrmix.spice | vdd vss rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp |
| alrmix_gm | ip/alrmix_gm.spice | rfp rfn dp dn vbg pre vss |
| alrmix_gm_bare | ip/alrmix_gm_bare.spice | rfp rfn dp dn vbg pre vss (no Cn: the isolation reference) |
| alrmix_quad | ip/alrmix_quad.spice | dp dn lop lon vlo ifp ifn vdd vss |
| alrmix_bias | ip/alrmix_bias.spice | vdd vss vbg vlo vbp |
| alrmix_dac | ip/alrmix_dac.spice | vdd vss vbp d0 d1 d2 d3 d4 d5 cal ifp ifn |
| alrmix_comp | ip/alrmix_comp.spice | vdd vss inp inn clk cal out |
| alrmix_sar | rtl/alrmix_sar.sv | clk rst_n cmp -> d[5:0] cal pre done |

Code k steers k·Iu into ifp and (63 - k)·Iu into ifn, d5 being the MSB. cmp = 1 means ifp was above ifn.
The search updates d on the rising clock edge, the comparator decides while clk is low, and the search
samples it at the next rising edge. rst_n is asserted asynchronously and released through two flops.
pre is high during reset and closes the Rb bypass switches. cal is high from the release until the last
decision, and turns on a half-LSB cell into ifn. After reset the search ends within 8 clock cycles.

The minimum reset time after vdd is valid is 1 us. A shorter reset lets the search run before the gm
gates and the quad bias have settled, and the code it finds is then wrong.

## Results

RESULTS_TABLE

## Commands

`make` runs the conversion bench at tt and prints its figures. `make test` is what CI runs (.ci/run): it
installs what the project uses (apt packages as root, a Python venv under build/), builds the search for
d_cosim, runs `signoff run signoff/alrmix.toml`, runs pytest and prints signoff/pending with the
configuration's wall time. `make dr2` and `make powerup-corners` are the recorded runs outside CI.

The sign-off tool `signoff` is installed on the machine and is needed by the project. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list in signoff/pending, which CI prints.
