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
Ndut vdd 0 rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp cn0 cn1 cn2 cn3 cn4 alrmix_cal
Ccmp cmp 0 5f

.save v(ifp) v(ifn) v(rstn) v(done) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.control
set num_threads=1
* At a 10 ps step ngspice stalled at the first falling clock edge for some parameter sets at ss_cold.
* The model's IF carries no LO ripple, so 20 ps gives the same figures.
tran 10p 470n 0 20p
let ifd = v(ifp) - v(ifn)
let rst = v(rstn)
let done = v(done)
let clock = v(clk)
wrdata model_search.txt ifd rst done clock v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
