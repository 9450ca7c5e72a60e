model core: gm pair, drain node and loads of the core on the bias voltages at rest, switches held
.include benches/package.spice
.include ip/alrmix_core.spice
* vbg and vlo (the bias at rest in the whole circuit), vif (IF common mode), alo (LO peak at each switch
* gate) and dvg (steering step), from the bench
.include core_bias.spice

Vdd vdd 0 {vdd}

* BIAS
* The bias generator's own loops stay out of these decks: with them every DC point of the sweeps needed
* gmin stepping at some corners, and the core block took up to 130 s in place of 12 s.
Vbg vbg 0 dc {vbg}
Vlo vlo 0 dc {vlo}

* HELD LEVELS
* Gates on vbg and switch gates on vlo +- alo through ideal sources, so the core alone is measured.
Egate gb 0 vbg 0 1
Elo lb 0 vlo 0 1
Vlop glp lb dc {alo}
Vlon gln lb dc {-alo}

* GM: differential AC at the gates, switches held, IF pins held
Vgp1 gp1 gb dc 0 ac 0.5
Vgn1 gn1 gb dc 0 ac 0.5 180
Vifp1 ifp1 0 dc {vif}
Vifn1 ifn1 0 dc {vif}
Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
X1 gp1 gn1 glp gln ifp1 ifn1 dp1 dn1 vdd 0 cn0 cn1 cn2 cn3 cn4 alrmix_core

* DRAIN NODE: differential AC current into the gm drains
Vgp2 gp2 gb dc 0
Vgn2 gn2 gb dc 0
Idp 0 dp2 dc 0 ac 0.5
Idn 0 dn2 dc 0 ac 0.5 180
Vifp2 ifp2 0 dc {vif}
Vifn2 ifn2 0 dc {vif}
X2 gp2 gn2 glp gln ifp2 ifn2 dp2 dn2 vdd 0 cn0 cn1 cn2 cn3 cn4 alrmix_core

* LOADS: differential AC on the held IF pins with the switches held. At rest both switches of a pair
* conduct and their output resistance loads the IF, which it does not once a switch is off.
Vgp3 gp3 gb dc 0
Vgn3 gn3 gb dc 0
Vifp3 ifp3 0 dc {vif} ac 0.5
Vifn3 ifn3 0 dc {vif} ac 0.5 180
X3 gp3 gn3 glp gln ifp3 ifn3 dp3 dn3 vdd 0 cn0 cn1 cn2 cn3 cn4 alrmix_core

.control
set num_threads=1
ac lin 1 10meg 10meg
let gm = i(vifn1) - i(vifp1)
let gm_re_10m = real(gm)
let gm_im_10m = imag(gm)
let zd = v(dp2) - v(dn2)
let zd_re_10m = real(zd)
let zd_im_10m = imag(zd)
echo "gm_re_10m = $&gm_re_10m"
echo "gm_im_10m = $&gm_im_10m"
echo "zd_re_10m = $&zd_re_10m"
echo "zd_im_10m = $&zd_im_10m"
let yif = i(vifn3) - i(vifp3)
let yif_re_10m = real(yif)
let yif_im_10m = imag(yif)
echo "yif_re_10m = $&yif_re_10m"
echo "yif_im_10m = $&yif_im_10m"
ac lin 1 2.45g 2.45g
let gm = i(vifn1) - i(vifp1)
let gm_re_rf = real(gm)
let gm_im_rf = imag(gm)
echo "gm_re_rf = $&gm_re_rf"
echo "gm_im_rf = $&gm_im_rf"
.endc
.end
