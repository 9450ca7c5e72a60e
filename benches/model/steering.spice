model steering: the quad's steered current against the switch gates, core on the bias voltages at rest
.include benches/package.spice
.include ip/alrmix_core.spice
* vbg and vlo (the bias at rest in the whole circuit), vif (IF common mode) and dvg (steering step),
* from the bench
.include core_bias.spice

* The sweep has a deck of its own: each of its points takes some 35 Newton iterations at ss_hot, and the
* held copies of the core deck would be solved again at every one of them.

Vdd vdd 0 {vdd}
Vbg vbg 0 dc {vbg}
Vlo vlo 0 dc {vlo}
Egate gb 0 vbg 0 1

* A differential step at the gates, the switch gates swept about vlo by sx
Vgp gp gb dc {dvg/2}
Vgn gn gb dc {-dvg/2}
Vsx sx 0 dc 0
Bglp glp 0 v = v(vlo) + v(sx) / 2
Bgln gln 0 v = v(vlo) - v(sx) / 2
Vifp ifp 0 dc {vif}
Vifn ifn 0 dc {vif}
Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
X1 gp gn glp gln ifp ifn dp dn vdd 0 cn0 cn1 cn2 cn3 cn4 alrmix_core

.control
set num_threads=1
set wr_singlescale
* The steered current is what the IF pins' sources take from ifp less ifn.
dc vsx -0.8 0.8 0.01
let steer = i(vifn) - i(vifp)
wrdata steer.txt steer
.endc
.end
