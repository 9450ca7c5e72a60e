* SUPPLY AND CONTROL: cal and pre low, clock low; trim code set by the control section
Vdd vdd 0 {vdd}
Vlow low 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 {vdd}

* BARE: LO running, RF source at rest
Xrf rfp rfn 0 alrmix_rf_port emf=0
Xlo lop lon 0 alrmix_lo_port
Xif ifp ifn 0 alrmix_if_load
Xref vdd 0 rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 low low low cmp alrmix_reference
Ccmp cmp 0 5f

* The decision latch has no reset: start it in one state, not at its balanced midpoint.
.nodeset v(xref.xcomp.state)=0

.save v(xrf.sp) v(xrf.sn) v(ifp) v(ifn)
