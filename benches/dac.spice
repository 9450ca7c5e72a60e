dac: static transfer of the trim DAC over every code, cal high, into the core's loads
.include ip/alrmix_dac.spice

* SUPPLY AND BIAS
* vbp comes from the bias generator itself, so the units mirror its diode at each corner's own core current.
Vdd vdd 0 {vdd}
Xbias vdd 0 vbg vlo vbp alrmix_bias
.include ip/alrmix_bias.spice
.nodeset v(vbp)={vdd-1.15} v(xbias.ng)=0.9 v(vbg)=0.78 v(vlo)=1.4 v(xbias.vbt)={vdd-0.7} v(xbias.vtx)=0.55 v(xbias.vty)=1.1

* REFERENCE CURRENT
vrcopy rcopy 0 0.12
xrcopy rcopy 0 0 sky130_fd_pr__res_high_po w=1.41 l=35

* LOADS
* as in ip/alrmix_core.spice: two series res_high_po halves a side
XRloadp_1 vdd ifp_mid 0 sky130_fd_pr__res_high_po w=5.73 l=3.65
XRloadp_2 ifp_mid ifp 0 sky130_fd_pr__res_high_po w=5.73 l=3.65
XRloadn_1 vdd ifn_mid 0 sky130_fd_pr__res_high_po w=5.73 l=3.65
XRloadn_2 ifn_mid ifn 0 sky130_fd_pr__res_high_po w=5.73 l=3.65

* QUAD CURRENT
* The DAC only lifts the IF nodes against the quad's pull: 1 mA a side puts the common mode near the
* 1.30 V of the whole circuit at tt, and the quad's high output resistance is kept as a current sink.
Iquadp ifp 0 1m
Iquadn ifn 0 1m

* CODE AND CAL
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vcal cal 0 {vdd}

Xdut vdd 0 vbp d0 d1 d2 d3 d4 d5 cal ifp ifn alrmix_dac

.save v(ifp) v(ifn) v(vdd) v(xbias.ns) i(vrcopy)
.control
set num_threads=1
let supply = 0
op
let const.supply = v(vdd)

* the core's current through its Rs (res_high_po 1.41/35 um), from a copy at the same voltage
let iref_ua = v(xbias.ns)/(0.12/(-i(vrcopy)))*1e6
echo "iref_ua = $&iref_ua"
setplot const

* SWEEP
* One operating point a code; the IF difference is kept in the constant plot.
let code = vector(64)
let ifd = vector(64)
let step = 0
while step < 64
  let level0 = (const.step - 2 * floor(const.step / 2)) * const.supply
  let level1 = (floor(const.step / 2) - 2 * floor(const.step / 4)) * const.supply
  let level2 = (floor(const.step / 4) - 2 * floor(const.step / 8)) * const.supply
  let level3 = (floor(const.step / 8) - 2 * floor(const.step / 16)) * const.supply
  let level4 = (floor(const.step / 16) - 2 * floor(const.step / 32)) * const.supply
  let level5 = floor(const.step / 32) * const.supply
  alter vd0 dc = $&level0
  alter vd1 dc = $&level1
  alter vd2 dc = $&level2
  alter vd3 dc = $&level3
  alter vd4 dc = $&level4
  alter vd5 dc = $&level5
  op
  let const.ifd[const.step] = v(ifp) - v(ifn)
  let const.step = const.step + 1
end

setplot const
setscale code
wrdata dac.txt ifd
.endc
.end
