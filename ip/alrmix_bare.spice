.subckt alrmix_bare vdd vss rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp
* SIGNAL PATH
Xrfc rfp rfn vbg pre gp gn vss alrmix_rfcouple
Xloc lop lon vlo glp gln vss alrmix_locouple
Xcore gp gn glp gln ifp ifn dp dn vdd vss alrmix_core_bare
* BIAS
Xbias vdd vss vbg vlo vbp alrmix_bias
* OFFSET TRIM
Xdac vdd vss vbp d0 d1 d2 d3 d4 d5 cal ifp ifn alrmix_dac
Xcomp vdd vss ifp ifn clk cal cmp alrmix_comp
.ends alrmix_bare
