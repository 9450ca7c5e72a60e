model headroom: ifp swept with its switch held on, core on the bias voltages at rest
.include benches/package.spice
.include ip/alrmix_core.spice
* vbg and vlo (the bias at rest in the whole circuit), vif (IF common mode) and alo (LO peak at each
* switch gate), from the bench
.include core_bias.spice

* A deck of its own, as for the steering sweep.

Vdd vdd 0 {vdd}
Vbg vbg 0 dc {vbg}
Vlo vlo 0 dc {vlo}
Egate gb 0 vbg 0 1
Elo lb 0 vlo 0 1
Vlop glp lb dc {alo}
Vlon gln lb dc {-alo}

Vgp gp gb dc 0
Vgn gn gb dc 0
Vifp ifp 0 dc {vif}
Vifn ifn 0 dc {vif}
Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
X1 gp gn glp gln ifp ifn dp dn vdd 0 cn0 cn1 cn2 cn3 cn4 alrmix_core

.control
set num_threads=1
set wr_singlescale
* The switch's current is the load's less what the held pin takes, worked out with the fitted load.
dc vifp 0.05 1.5 0.005
let held = i(vifp)
wrdata headroom.txt held
.endc
.end
