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

* BARE, AT REST
Xrf2 rfp2 rfn2 0 alrmix_rf_port emf=0
Xlo2 lop2 lon2 0 alrmix_lo_port emf=0
Xif2 ifp2 ifn2 0 alrmix_if_load
Xref vdd 0 rfp2 rfn2 lop2 lon2 ifp2 ifn2 low low low low low high low low low cmp2 alrmix_reference
Idp2 0 xref.dp dc 0 ac 0.5m
Idn2 0 xref.dn dc 0 ac 0.5m 180

* The decision latches have no reset: start them in one state, not at their balanced midpoint.
.nodeset v(xdut.xcomp.state)=0 v(xref.xcomp.state)=0
