* SUPPLY AND CONTROL: trim code 32, cal and pre low, bank code set by the control section
Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
Vcn0 cn0 0 0
Vcn1 cn1 0 0
Vcn2 cn2 0 0
Vcn3 cn3 0 0
Vcn4 cn4 0 0

* BANKED, AT REST: LO sources at DC
Xrf rfp rfn 0 alrmix_rf_port emf=0
Xlo lop lon 0 alrmix_lo_port emf=0
Xif ifp ifn 0 alrmix_if_load
Xdut vdd 0 rfp rfn lop lon ifp ifn low low low low low high low low low cmp cn0 cn1 cn2 cn3 cn4 alrmix
Idp 0 xdut.dp dc 0 ac 0.5m
Idn 0 xdut.dn dc 0 ac 0.5m 180

* The decision latch has no reset: start it in one state, not at its balanced midpoint.
.nodeset v(xdut.xcomp.state)=0
