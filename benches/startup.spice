alrmix bias start-up from a supply ramp
.param tramp=100n
.param tsettle=30u

* SUPPLY RAMP
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xbias vdd 0 vbg vlo vbp alrmix_bias

* NEXT STAGES
* vbg: the two gm gate feeds, 200 kohm into the 20 pF coupling capacitors
xrbp vbg gbp 0 sky130_fd_pr__res_high_po w=0.35 l=220
xrbn vbg gbn 0 sky130_fd_pr__res_high_po w=0.35 l=220
xcbp gbp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcbn gbn 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* vlo: the two quad gate feeds, 20 kohm into 2 pF
xrlp vlo glp 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
xrln vlo gln 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
xclp glp 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcln gln 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* vbp: the DAC's 64 unit sources (10.6/2 um) as one pfet of their width, supplied apart from vsup and with
* its drain on the IF side, and 14.5 um of MIM for the rest: 6.84 pF at tt against the drawn DAC's 6.82 pF
xmdac ddac vbp vdac vdac sky130_fd_pr__pfet_01v8 w=678.4 l=2 ad=196.7 as=196.7 pd=1357.4 ps=1357.4
edac vdac 0 vdd 0 1
edrain ddac 0 vdd 0 0.74
xcdac vbp 0 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* REFERENCE CURRENT
* A copy of the core's Rs at the same bias converts v(ns) into the reference current.
vrcopy rcopy 0 0.12
xrcopy rcopy 0 0 sky130_fd_pr__res_high_po w=1.41 l=35
* and a copy of the threshold loop's Rt, for its current
vrtcopy rtcopy 0 0.5
xrtcopy rtcopy 0 0 sky130_fd_pr__res_high_po w=0.35 l=60

.include ip/alrmix_bias.spice

.nodeset v(vbp)={vdd-1.15} v(xbias.ng)=0.9 v(vbg)=0.78 v(vlo)=1.4 v(xbias.vbt)={vdd-0.7} v(xbias.vtx)=0.55 v(xbias.vty)=1.1
* Gear integration: with the trapezoidal rule ns rang by +-2 % about its operating point at ff_cold_high
.options method=gear
.tran {tramp/2000} {tramp+tsettle} 0 {tramp/200+tsettle/200}
.save v(xbias.ns) v(xbias.vtx) v(xbias.sx) v(xbias.sy) i(vrtcopy) i(vrcopy) i(vsup) v(vbg) v(vlo) v(vbp) v(vdd)

.control
set num_threads=1
op
let rs_ohm = 0.12/(-i(vrcopy))
let iref_op = v(xbias.ns)/rs_ohm
let op_iref_ua = iref_op*1e6
echo "op_iref_ua = $&op_iref_ua"
* an operating point off the on-state leaves op_on at 0
let op_on = op_iref_ua gt 1
echo "op_on = $&op_on"
echo "op_vbg = $&v(vbg)"
echo "op_vlo = $&v(vlo)"
* the PMOS feeds of vlo need 0.3 V
let vlo_headroom_v = v(vdd) - v(vlo)
echo "vlo_headroom_v = $&vlo_headroom_v"
* the start-up sense nodes are low once the core and the loop run
echo "op_sx_v = $&v(xbias.sx)"
echo "op_sy_v = $&v(xbias.sy)"
* the whole bias generator's supply current; the budget is 0.15 mA typical
let op_bias_ua = -i(vsup)*1e6
echo "op_bias_ua = $&op_bias_ua"
set iref_op_value = $&iref_op
set rs_value = $&rs_ohm
let rt_ohm = 0.5/(-i(vrtcopy))
let loop_op = v(xbias.vtx)/rt_ohm
let op_loop_ua = loop_op*1e6
echo "op_loop_ua = $&op_loop_ua"
set loop_op_value = $&loop_op
set rt_value = $&rt_ohm
run
let nend = length(time) - 1
let iref_end = v(xbias.ns)[nend]/$rs_value
let ratio = iref_end/$iref_op_value
let iref_ua = iref_end*1e6
echo "ratio = $&ratio"
echo "iref_ua = $&iref_ua"
let loop_end = v(xbias.vtx)[nend]/$rt_value
let loop_ratio = loop_end/$loop_op_value
let loop_ua = loop_end*1e6
echo "loop_ratio = $&loop_ratio"
echo "loop_ua = $&loop_ua"
let vbg_end = v(vbg)[nend]
let vlo_end = v(vlo)[nend]
let vbp_end = v(vbp)[nend]
let sx_end_v = v(xbias.sx)[nend]
let sy_end_v = v(xbias.sy)[nend]
echo "vbg_end = $&vbg_end"
echo "vlo_end = $&vlo_end"
echo "vbp_end = $&vbp_end"
echo "sx_end_v = $&sx_end_v"
echo "sy_end_v = $&sy_end_v"
.endc
.end
