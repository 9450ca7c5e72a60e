iip3: two-tone third-order intercept, whole circuit
.include benches/package.spice
.include ip/alrmix_rfcouple.spice
.include ip/alrmix_locouple.spice
.include ip/alrmix_core.spice
.include ip/alrmix_bias.spice
.include ip/alrmix_dac.spice
.include ip/alrmix_comp.spice
.include ip/alrmix.spice
.include benches/two_tone.spice

* Available power a tone from 100 ohm differential: emf = sqrt(8 * 100 ohm * P).
.param tone_dbm=-30
.param tone_emf={sqrt(0.8 * pow(10, tone_dbm / 10))}

* SUPPLY AND SOURCES
Vdd vdd 0 {vdd}
Xrf rfp rfn 0 alrmix_rf_two_tone emf={tone_emf}
Xlo lop lon 0 alrmix_lo_port
Xif ifp ifn 0 alrmix_if_load

* CONTROL HELD: code 32, cal and pre low, clock low
Xd0 d0 0 alrmix_level level=0
Xd1 d1 0 alrmix_level level=0
Xd2 d2 0 alrmix_level level=0
Xd3 d3 0 alrmix_level level=0
Xd4 d4 0 alrmix_level level=0
Xd5 d5 0 alrmix_level level={vdd}
Xclk clk 0 alrmix_level level=0
Xcal cal 0 alrmix_level level=0
Xpre pre 0 alrmix_level level=0

Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
Xdut vdd 0 rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp cn0 cn1 cn2 cn3 cn4 alrmix
Ccmp cmp 0 5f

* The decision latch has no reset: start it in one state, not at its balanced midpoint. The first name
* is the schematic top's, the second the extracted macro's; ngspice passes over the one that is absent.
.nodeset v(xdut.xcomp.state)=0 v(xdut.xcomp_state)=0

* Two levels on the 3:1 slope, each a 100 ns settle and a 1 us window (whole periods of 1 MHz).
* 20 ps steps, about 5 minutes a level on one core (notes/iip3-bench.md).
.options reltol=1e-4
.save v(ifp) v(ifn) v(xrf.ep) v(xrf.en)
.control
set num_threads=1
alterparam tone_dbm=-30
reset
tran 20p 1.1u 0 20p
let ifd = v(ifp)-v(ifn)
let emf = v(xrf.ep)-v(xrf.en)
wrdata iip3_low.txt ifd emf
destroy all

alterparam tone_dbm=-25
reset
tran 20p 1.1u 0 20p
let ifd = v(ifp)-v(ifn)
let emf = v(xrf.ep)-v(xrf.en)
wrdata iip3_high.txt ifd emf
.endc
.end
