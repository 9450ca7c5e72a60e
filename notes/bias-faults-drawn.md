# Bias faults once the bias is drawn

The two planted faults in the bias (no_startup and gm_feed_half) edited only ip/alrmix_bias.spice. Once
the bias was drawn, signoff/alrmix.toml simulates its extraction, so the edit no longer reached the
simulation and LVS refused the patched copy. On the clean-clone run of b0639dc, gm_feed_half was not
caught: "no item of spec:iip3_model went from pass to fail".

## Fix

Each patch now makes the same slip in layout/alrmix_bias.tcl, and its fault entry redraws the bias
(`make layout-alrmix_bias`):

- no_startup drops XMS3 from the core row. LVS matches, and startup_held at tt reads -0.003 uA
  (`signoff sim signoff/alrmix.toml startup_held --corner tt` on a patched copy).
- gm_feed_half draws six of the thirteen XMP5 units of the lvt row as dummies. LVS matches, and the
  model bench gives -7.96 dBm at ss_cold and -6.00 dBm at tt against the -6 dBm row
  (`signoff sim signoff/alrmix.toml model --corner ss_cold,tt` on a patched copy).

## startup_held

The held bench's end values rang with a 200 ns period, twice its largest time step, on the schematic
(+-0.13 uA) and the extraction (+-0.16 uA) alike. It now integrates with Gear, and every corner settles
to the operating point (14.19 uA at tt, ratio 1.0000).
