lo_leak: LO reaching the RF source with and without the neutralizing capacitors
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

* SUPPLY AND CONTROL: code 32, cal and pre low, clock low
Vdd vdd 0 {vdd}
Xlow low 0 alrmix_level level=0
Xhigh high 0 alrmix_level level={vdd}

* NEUTRALIZED: LO running, RF source at rest
Xrf rfp rfn 0 alrmix_rf_port emf=0
Xlo lop lon 0 alrmix_lo_port
Xif ifp ifn 0 alrmix_if_load
Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
Xdut vdd 0 rfp rfn lop lon ifp ifn low low low low low high low low low cmp cn0 cn1 cn2 cn3 cn4 alrmix
Ccmp cmp 0 5f

* BARE: the same
Xrf2 rfp2 rfn2 0 alrmix_rf_port emf=0
Xlo2 lop2 lon2 0 alrmix_lo_port
Xif2 ifp2 ifn2 0 alrmix_if_load
Xref vdd 0 rfp2 rfn2 lop2 lon2 ifp2 ifn2 low low low low low high low low low cmp2 cn0 cn1 cn2 cn3 cn4 alrmix_reference
Ccmp2 cmp2 0 5f

* The decision latches have no reset: start them in one state, not at their balanced midpoint.
.nodeset v(xdut.xcomp.state)=0 v(xref.xcomp.state)=0

.save v(xrf.sp) v(xrf.sn) v(xrf2.sp) v(xrf2.sn)
.control
set num_threads=1
tran 10p 200n 0 10p
let with_v = v(xrf.sp)-v(xrf.sn)
let bare_v = v(xrf2.sp)-v(xrf2.sn)
wrdata lo_leak.txt with_v bare_v
.endc
.end
