op: the gm pair's operating point in the whole circuit at rest
.include benches/package.spice
.include ip/alrmix_rfcouple.spice
.include ip/alrmix_locouple.spice
.include ip/alrmix_core.spice
.include ip/alrmix_bias.spice
.include ip/alrmix_dac.spice
.include ip/alrmix_comp.spice
.include ip/alrmix.spice

* SUPPLY AND SOURCES AT REST
Vdd vdd 0 {vdd}
Xrf rfp rfn 0 alrmix_rf_port emf=0
Xlo lop lon 0 alrmix_lo_port emf=0
Xif ifp ifn 0 alrmix_if_load

* CONTROL HELD: code 32, cal and pre low, clock low
Xlow low 0 alrmix_level level=0
Xhigh high 0 alrmix_level level={vdd}
Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
Xdut vdd 0 rfp rfn lop lon ifp ifn low low low low low high low low low cmp cn0 cn1 cn2 cn3 cn4 alrmix
Ccmp cmp 0 5f

* The decision latch has no reset: start it in one state, not at its balanced midpoint.
.nodeset v(xdut.xcomp.state)=0

* Device quantities need the schematic core (signoff sim --schematic): an extraction renumbers them.
.control
set num_threads=1
op
* Without mismatch every finger of a side carries the same current, so one finger stands for 40.
let id_side = 40*@m.xdut.xcore.xm1_1.msky130_fd_pr__nfet_01v8[id]
let gm_side = 40*@m.xdut.xcore.xm1_1.msky130_fd_pr__nfet_01v8[gm]
let pair_ma = id_side*1e3
let gm_id = gm_side/id_side
let finger_ua_um = id_side/40/3.5*1e6
echo "pair_ma = $&pair_ma"
echo "gm_id = $&gm_id"
echo "finger_ua_um = $&finger_ua_um"
echo "vbg_v = $&v(xdut.vbg)"
echo "vlo_v = $&v(xdut.vlo)"
echo "drain_v = $&v(xdut.dp)"
.endc
.end
