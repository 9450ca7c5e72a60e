iso: drain-to-gate isolation with and without the neutralizing capacitors
.include benches/package.spice
.include ip/alrmix_rfcouple.spice
.include ip/alrmix_locouple.spice
.include ip/alrmix_core.spice
.include ip/alrmix_core_bare.spice
.include ip/alrmix_bias.spice
.include ip/alrmix_dac.spice
.include ip/alrmix_comp.spice
.include ip/alrmix.spice

* REFERENCE CIRCUIT
* The top cell with the bare core in place of the neutralized one; everything else as ip/alrmix.spice.
.subckt alrmix_reference vdd vss rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp cn0 cn1 cn2 cn3 cn4
Xrfc rfp rfn vbg pre gp gn vss alrmix_rfcouple
Xloc lop lon vlo glp gln vss alrmix_locouple
Xcore gp gn glp gln ifp ifn dp dn vdd vss alrmix_core_bare
Xbias vdd vss vbg vlo vbp alrmix_bias
Xdac vdd vss vbp d0 d1 d2 d3 d4 d5 cal ifp ifn alrmix_dac
Xcomp vdd vss ifp ifn clk cal cmp alrmix_comp
.ends alrmix_reference

* Bank code: cn_code from benches/package.spice unless set (--at iso_code=N).
.param iso_code={cn_code}

* SUPPLY AND CONTROL: trim code 32, cal and pre low
Vdd vdd 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}
Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={iso_code}

* NEUTRALIZED, AT REST: LO sources at DC
Xrf rfp rfn 0 alrmix_rf_port emf=0
Xlo lop lon 0 alrmix_lo_port emf=0
Xif ifp ifn 0 alrmix_if_load
Xdut vdd 0 rfp rfn lop lon ifp ifn low low low low low high low low low cmp cn0 cn1 cn2 cn3 cn4 alrmix
* The decision latch has no reset: start it in one state, not at its balanced midpoint.
.nodeset v(xdut.xcomp.state)=0 v(xref.xcomp.state)=0
Idp 0 xdut.dp dc 0 ac 0.5m
Idn 0 xdut.dn dc 0 ac 0.5m 180

* BARE, AT REST
Xrf2 rfp2 rfn2 0 alrmix_rf_port emf=0
Xlo2 lop2 lon2 0 alrmix_lo_port emf=0
Xif2 ifp2 ifn2 0 alrmix_if_load
Xref vdd 0 rfp2 rfn2 lop2 lon2 ifp2 ifn2 low low low low low high low low low cmp2 cn0 cn1 cn2 cn3 cn4 alrmix_reference
Idp2 0 xref.dp dc 0 ac 0.5m
Idn2 0 xref.dn dc 0 ac 0.5m 180

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let with_db = real(db((v(xdut.dp)-v(xdut.dn))/(v(xdut.gp)-v(xdut.gn))))
let without_db = real(db((v(xref.dp)-v(xref.dn))/(v(xref.gp)-v(xref.gn))))
let improvement_db = with_db - without_db
echo "isolation_db = $&with_db"
echo "isolation_bare_db = $&without_db"
echo "improvement_db = $&improvement_db"
.endc
.end
