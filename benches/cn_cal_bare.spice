* SUPPLY AND CONTROL: trim code 32, cal and pre low
Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}

* BARE, AT REST
Xrf rfp rfn 0 alrmix_rf_port emf=0
Xlo lop lon 0 alrmix_lo_port emf=0
Xif ifp ifn 0 alrmix_if_load
Xref vdd 0 rfp rfn lop lon ifp ifn low low low low low high low low low cmp alrmix_reference
Idp 0 xref.dp dc 0 ac 0.5m
Idn 0 xref.dn dc 0 ac 0.5m 180

* The decision latch has no reset: start it in one state, not at its balanced midpoint.
.nodeset v(xref.xcomp.state)=0
