trim: start-up search of the IF offset, whole circuit with the search in d_cosim
.include benches/package.spice
.include ip/alrmix_rfcouple.spice
.include ip/alrmix_locouple.spice
.include ip/alrmix_core.spice
.include ip/alrmix_bias.spice
.include ip/alrmix_dac.spice
.include ip/alrmix_comp.spice
.include ip/alrmix.spice
.include benches/search.spice

* SUPPLY AND SOURCES: LO running, RF source at rest
Vdd vdd 0 {vdd}
Xrf rfp rfn 0 alrmix_rf_port emf=0
Xlo lop lon 0 alrmix_lo_port
Xif ifp ifn 0 alrmix_if_load

* CLOCK AND RESET
* 20 MHz with rising edges at 25 + 50k ns; rst_n released at 50 ns, mid-cycle.
Vclk clk_source 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 50n 0 51n {vdd})
Rrst rst_source rstn 50

* SEARCH
Xsearch clk rstn cmp pre cal d0 d1 d2 d3 d4 d5 done alrmix_search

Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
Xdut vdd 0 rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp cn0 cn1 cn2 cn3 cn4 alrmix
Ccmp cmp 0 5f

* The decision latch has no reset: start it in one state, not at its balanced midpoint.
.nodeset v(xdut.xcomp.state)=0

.save v(ifp) v(ifn) v(rstn) v(done) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
* KLU in place of Sparse 1.3: the figures of run J to within 0.004 dB, in less time (run K,
* notes/ci-run-time.md). The noise decks keep Sparse 1.3, since ngspice has no .noise under KLU.
.options klu

.control
set num_threads=1
* The run ends 40 ns after done rises near 428 ns, once the residual window has passed. A 20 ps
* step was no faster and moved the IF at the decision instants by up to 0.6 mV, so 10 ps stays.
tran 10p 470n 0 10p
let ifd = v(ifp)-v(ifn)
let rst = v(rstn)
let done = v(done)
let clock = v(clk)
wrdata trim.txt ifd rst done clock v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
