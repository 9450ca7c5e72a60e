alrmix bias start-up from its zero-current state with the supply already up
.param tsettle=30u

* SUPPLY
vsup vdd 0 {vdd}

xbias vdd 0 vbg vlo vbp alrmix_bias

* NEXT STAGES
* as in the ramp deck: the gm and quad gate feeds and the DAC gates
xrbp vbg gbp 0 sky130_fd_pr__res_high_po w=0.35 l=220
xrbn vbg gbn 0 sky130_fd_pr__res_high_po w=0.35 l=220
xcbp gbp 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcbn gbn 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrlp vlo glp 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
xrln vlo gln 0 sky130_fd_pr__res_high_po w=0.35 l=19.5
xclp glp 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcln gln 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xmdac ddac vbp vdac vdac sky130_fd_pr__pfet_01v8 w=678.4 l=2 ad=196.7 as=196.7 pd=1357.4 ps=1357.4
edac vdac 0 vdd 0 1
edrain ddac 0 vdd 0 0.74
xcdac vbp 0 sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5

* REFERENCE CURRENT
vrcopy rcopy 0 0.12
xrcopy rcopy 0 0 sky130_fd_pr__res_high_po w=1.41 l=35
* and a copy of the threshold loop's Rt, for its current
vrtcopy rtcopy 0 0.5
xrtcopy rtcopy 0 0 sky130_fd_pr__res_high_po w=0.35 l=60

.include ip/alrmix_bias.spice

* The on-state operating point is the reference. The transient then starts from the other
* solution: .ic holds the PMOS gates at vdd and the NMOS core at ground for its initial point
* and lets go at t = 0, so only the start-up device can leave it. The threshold loop is held
* the same way: its PMOS gates at vdd, its follower and sense nodes at ground.
.nodeset v(vbp)={vdd-1.15} v(xbias.ng)=0.9 v(vbg)=0.78 v(vlo)=1.4 v(xbias.vbt)={vdd-0.7} v(xbias.vtx)=0.55 v(xbias.vty)=1.1
.ic v(vbp)={vdd} v(xbias.ng)=0 v(xbias.ns)=0 v(xbias.vbt)={vdd} v(xbias.vtx)=0 v(xbias.vty)=0
* Gear integration: the trapezoidal rule rang here with a 200 ns period, twice the largest step
.options method=gear
.tran 10n {tsettle} 0 100n
.save v(xbias.ns) v(xbias.vtx) v(xbias.sx) v(xbias.sy) i(vrtcopy) i(vrcopy) v(vbg) v(vlo) v(vbp)

.control
set num_threads=1
op
let rs_ohm = 0.12/(-i(vrcopy))
let iref_op = v(xbias.ns)/rs_ohm
let op_on = iref_op*1e6 gt 1
echo "op_on = $&op_on"
set iref_op_value = $&iref_op
set rs_value = $&rs_ohm
let rt_ohm = 0.5/(-i(vrtcopy))
let loop_op = v(xbias.vtx)/rt_ohm
let op_loop_on = loop_op*1e6 gt 1
echo "op_loop_on = $&op_loop_on"
echo "op_sx_v = $&v(xbias.sx)"
echo "op_sy_v = $&v(xbias.sy)"
set loop_op_value = $&loop_op
set rt_value = $&rt_ohm
run
let iref = v(xbias.ns)/$rs_value
let iref_start_ua = iref[0]*1e6
echo "iref_start_ua = $&iref_start_ua"
let nend = length(time) - 1
let ratio = iref[nend]/$iref_op_value
let iref_ua = iref[nend]*1e6
echo "ratio = $&ratio"
echo "iref_ua = $&iref_ua"
let loop = v(xbias.vtx)/$rt_value
let loop_start_ua = loop[0]*1e6
echo "loop_start_ua = $&loop_start_ua"
let loop_ratio = loop[nend]/$loop_op_value
let loop_ua = loop[nend]*1e6
echo "loop_ratio = $&loop_ratio"
echo "loop_ua = $&loop_ua"
let vbg_end = v(vbg)[nend]
let vbp_end = v(vbp)[nend]
let sx_end_v = v(xbias.sx)[nend]
let sy_end_v = v(xbias.sy)[nend]
echo "vbg_end = $&vbg_end"
echo "vbp_end = $&vbp_end"
echo "sx_end_v = $&sx_end_v"
echo "sy_end_v = $&sy_end_v"
.endc
.end
