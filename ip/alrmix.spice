.subckt alrmix vdd vss rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp cn0 cn1 cn2 cn3 cn4
* SIGNAL PATH
Xcouple rfp rfn lop lon vbg vlo pre gp gn glp gln vss alrmix_couple
Xcore gp gn glp gln ifp ifn dp dn vdd vss cn0 cn1 cn2 cn3 cn4 alrmix_core
* BIAS
Xbias vdd vss vbg vlo vbp alrmix_bias
* OFFSET TRIM
Xdac vdd vss vbp d0 d1 d2 d3 d4 d5 cal ifp ifn alrmix_dac
Xcomp vdd vss ifp ifn clk cal cmp alrmix_comp
* WIRE ESTIMATES
Cwvbg vbg vss 30f ; wire estimate, bias to both Rb
Cwvlo vlo vss 30f ; wire estimate, bias to both Rl
Cwvbp vbp vss 60f ; wire estimate, bias across the DAC array
.ends alrmix
