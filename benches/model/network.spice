model network: RF, LO and IF networks of the whole circuit at rest
.include benches/package.spice
.include ip/alrmix_rfcouple.spice
.include ip/alrmix_locouple.spice
.include ip/alrmix_core.spice
.include ip/alrmix_bias.spice
.include ip/alrmix_dac.spice
.include ip/alrmix_comp.spice
.include ip/alrmix.spice

* Three copies of the circuit at conv's operating point (code 32, cal and pre low, clock low), each
* driven at one port. The RF and LO pads are driven by ideal sources so their current can be read.

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Xd0 d0 0 alrmix_level level=0
Xd1 d1 0 alrmix_level level=0
Xd2 d2 0 alrmix_level level=0
Xd3 d3 0 alrmix_level level=0
Xd4 d4 0 alrmix_level level=0
Xd5 d5 0 alrmix_level level={vdd}
Xclk clk 0 alrmix_level level=0
Xcal cal 0 alrmix_level level=0
Xpre pre 0 alrmix_level level=0

* RF PADS DRIVEN
Vrfp rfp1 0 dc 0 ac 0.5
Vrfn rfn1 0 dc 0 ac 0.5 180
Xlo1 lop1 lon1 0 alrmix_lo_port
Xif1 ifp1 ifn1 0 alrmix_if_load
Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
Xrf vdd 0 rfp1 rfn1 lop1 lon1 ifp1 ifn1 d0 d1 d2 d3 d4 d5 clk cal pre cmp1 cn0 cn1 cn2 cn3 cn4 alrmix
Ccmp1 cmp1 0 5f

* LO PADS DRIVEN
Xrf2 rfp2 rfn2 0 alrmix_rf_port emf=0
Vlop lop2 0 dc 0 ac 0.5
Vlon lon2 0 dc 0 ac 0.5 180
Xif2 ifp2 ifn2 0 alrmix_if_load
Xlo vdd 0 rfp2 rfn2 lop2 lon2 ifp2 ifn2 d0 d1 d2 d3 d4 d5 clk cal pre cmp2 cn0 cn1 cn2 cn3 cn4 alrmix
Ccmp2 cmp2 0 5f

* IF PINS DRIVEN BY CURRENT, no external load
Xrf3 rfp3 rfn3 0 alrmix_rf_port emf=0
Xlo3 lop3 lon3 0 alrmix_lo_port
Iifp 0 ifp3 dc 0 ac 0.5
Iifn 0 ifn3 dc 0 ac 0.5 180
Xif vdd 0 rfp3 rfn3 lop3 lon3 ifp3 ifn3 d0 d1 d2 d3 d4 d5 clk cal pre cmp3 cn0 cn1 cn2 cn3 cn4 alrmix
Ccmp3 cmp3 0 5f

* The decision latches have no reset: start them in one state.
.nodeset v(xrf.xcomp.state)=0 v(xlo.xcomp.state)=0 v(xif.xcomp.state)=0

.control
set num_threads=1
op
let vdd_v = v(vdd)
let ifp_v = v(ifp3)
let ifn_v = v(ifn3)
let vlo_v = v(xif.vlo)
let vbg_v = v(xif.vbg)
let drain_v = (v(xif.dp) + v(xif.dn)) / 2
echo "vdd_v = $&vdd_v"
echo "ifp_v = $&ifp_v"
echo "ifn_v = $&ifn_v"
echo "vlo_v = $&vlo_v"
echo "vbg_v = $&vbg_v"
echo "drain_v = $&drain_v"

* The IF impedance is read at 10 MHz for the load and at 100 MHz for its capacitance.
ac lin 1 10meg 10meg
let zif = v(ifp3) - v(ifn3)
let zif_re_10m = real(zif)
let zif_im_10m = imag(zif)
echo "zif_re_10m = $&zif_re_10m"
echo "zif_im_10m = $&zif_im_10m"
ac lin 1 100meg 100meg
let zif = v(ifp3) - v(ifn3)
let zif_re_100m = real(zif)
let zif_im_100m = imag(zif)
echo "zif_re_100m = $&zif_re_100m"
echo "zif_im_100m = $&zif_im_100m"

* RF pad current and gate voltage, one side of the differential drive
ac lin 1 2.45g 2.45g
let irf = -i(vrfp) + i(vrfn)
let grf = v(xrf.gp) - v(xrf.gn)
let irf_re = real(irf)
let irf_im = imag(irf)
let grf_re = real(grf)
let grf_im = imag(grf)
echo "irf_re = $&irf_re"
echo "irf_im = $&irf_im"
echo "grf_re = $&grf_re"
echo "grf_im = $&grf_im"

ac lin 1 2.44g 2.44g
let ilo = -i(vlop) + i(vlon)
let glo = v(xlo.glp) - v(xlo.gln)
let ilo_re = real(ilo)
let ilo_im = imag(ilo)
let glo_re = real(glo)
let glo_im = imag(glo)
echo "ilo_re = $&ilo_re"
echo "ilo_im = $&ilo_im"
echo "glo_re = $&glo_re"
echo "glo_im = $&glo_im"
.endc
.end
