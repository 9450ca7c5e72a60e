alrmix bias loop gains, each loop broken at the operating point by meas.stability
* SUPPLY
vsup vdd 0 {vdd}

xbias vdd 0 vbg vlo vbp alrmix_bias

* NEXT STAGES
* as in the start-up benches: the gm and quad gate feeds and the DAC gates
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
vrtcopy rtcopy 0 0.5
xrtcopy rtcopy 0 0 sky130_fd_pr__res_high_po w=0.35 l=60

.include ip/alrmix_bias.spice

.nodeset v(vbp)={vdd-1.15} v(xbias.ng)=0.9 v(vbg)=0.78 v(vlo)=1.4 v(xbias.vbt)={vdd-0.7} v(xbias.vtx)=0.55 v(xbias.vty)=1.1

.control
set num_threads=1
op
let op_iref_ua = v(xbias.ns)/(0.12/(-i(vrcopy)))*1e6
let op_loop_ua = v(xbias.vtx)/(0.5/(-i(vrtcopy)))*1e6
echo "op_iref_ua = $&op_iref_ua"
echo "op_loop_ua = $&op_loop_ua"
echo "op_sx_v = $&v(xbias.sx)"
echo "op_sy_v = $&v(xbias.sy)"

* LOOPS
* One run injects 1 V in series with the gates, the other 1 A into the driver side.
foreach loop threshold core gm_replica switch_replica core_startup loop_startup
  alter @v.xbias.vbreak_{$loop}[acmag] = 1
  ac dec 20 10 100g
  wrdata loop_{$loop}_v.txt v(xbias.{$loop}_a) v(xbias.{$loop}_b) i(v.xbias.vbreak_{$loop})
  alter @v.xbias.vbreak_{$loop}[acmag] = 0
  alter @i.xbias.ibreak_{$loop}[acmag] = 1
  ac dec 20 10 100g
  wrdata loop_{$loop}_i.txt v(xbias.{$loop}_a) v(xbias.{$loop}_b) i(v.xbias.vbreak_{$loop})
  alter @i.xbias.ibreak_{$loop}[acmag] = 0
end
.endc
.end
