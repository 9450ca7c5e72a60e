model two-tone: third-order term of the whole circuit with the LO running
.include benches/package.spice
.include ip/alrmix_rfcouple.spice
.include ip/alrmix_locouple.spice
.include ip/alrmix_core.spice
.include ip/alrmix_bias.spice
.include ip/alrmix_dac.spice
.include ip/alrmix_comp.spice
.include ip/alrmix.spice
.include benches/two_tone.spice

* Tones 5 MHz apart at -25 dBm each: IF tones at 10 and 15 MHz, IM3 at 5 and 20 MHz, and a 200 ns
* window after a 20 ns settle holds whole periods of all of them. The gate voltage is recorded so the
* term can be referred to the gm pair's differential input.
.param tone_dbm=-25
.param tone_emf={sqrt(0.8 * pow(10, tone_dbm / 10))}

* SUPPLY AND SOURCES
Vdd vdd 0 {vdd}
Xrf rfp rfn 0 alrmix_rf_two_tone emf={tone_emf} freq1=2.450g freq2=2.455g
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

* The decision latch has no reset: start it in one state, not at its balanced midpoint.
.nodeset v(xdut.xcomp.state)=0

.options reltol=1e-4
.save v(ifp) v(ifn) v(xdut.gp) v(xdut.gn)
* KLU in place of Sparse 1.3: the figures of run J to within 0.004 dB, in less time (run K,
* notes/ci-run-time.md). The noise decks keep Sparse 1.3, since ngspice has no .noise under KLU.
.options klu

.control
set num_threads=1
tran 20p 220n 0 20p
let ifd = v(ifp) - v(ifn)
let gate = v(xdut.gp) - v(xdut.gn)
wrdata two_tone.txt ifd gate
.endc
.end
