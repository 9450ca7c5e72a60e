* SUPPLY AND CONTROL: cal and pre low, clock low; trim and bank codes set by the control section
Vdd vdd 0 {vdd}
Vlow low 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 {vdd}
Vcn0 cn0 0 0
Vcn1 cn1 0 0
Vcn2 cn2 0 0
Vcn3 cn3 0 0
Vcn4 cn4 0 0

* BANKED: LO running, RF source at rest
* The drain sources carry AC alone: the transient runs do not see them.
Xrf rfp rfn 0 alrmix_rf_port emf=0
Xlo lop lon 0 alrmix_lo_port
Xif ifp ifn 0 alrmix_if_load
Xdut vdd 0 rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 low low low cmp cn0 cn1 cn2 cn3 cn4 alrmix
Ccmp cmp 0 5f
Idp 0 xdut.dp dc 0 ac 0.5m
Idn 0 xdut.dn dc 0 ac 0.5m 180

* The decision latch has no reset: start it in one state, not at its balanced midpoint.
.nodeset v(xdut.xcomp.state)=0

.save v(xrf.sp) v(xrf.sn) v(ifp) v(ifn) v(xdut.dp) v(xdut.dn) v(xdut.gp) v(xdut.gn)
