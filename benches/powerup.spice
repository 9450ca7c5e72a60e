powerup: supply ramp, minimum reset time, then the search, whole circuit
.include benches/package.spice
.include ip/alrmix_rfcouple.spice
.include ip/alrmix_locouple.spice
.include ip/alrmix_core.spice
.include ip/alrmix_bias.spice
.include ip/alrmix_dac.spice
.include ip/alrmix_comp.spice
.include ip/alrmix.spice
.include benches/search.spice
* treset is the minimum reset time after vdd is valid that the datasheet states.
.param tramp=100n treset=1u
.param trelease={tramp+treset}

* SUPPLY AND SOURCES: LO running, RF source at rest
Vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Xrf rfp rfn 0 alrmix_rf_port emf=0
Xlo lop lon 0 alrmix_lo_port
Xif ifp ifn 0 alrmix_if_load

* CLOCK AND RESET
* 20 MHz with rising edges at 125 + 50k ns; rst_n released at trelease, mid-cycle. The clock starts once
* vdd is valid: with two bias variants a clock edge during the ramp stalled the transient at the search's
* output bridge (time step too small).
Vclk clk_source 0 pulse(0 {vdd} 125n 1n 1n 24n 50n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
Rrst rst_source rstn 50

* SEARCH
Xsearch clk rstn cmp pre cal d0 d1 d2 d3 d4 d5 done alrmix_search

Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
Xdut vdd 0 rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp cn0 cn1 cn2 cn3 cn4 alrmix
Ccmp cmp 0 5f

* The decision latch has no reset: start it in one state, not at its balanced midpoint.
.nodeset v(xdut.xcomp.state)=0
* The operating point at full supply is taken on the bias's on-state.
.nodeset v(xdut.vbp)={vdd-1.15} v(xdut.xbias.ng)=0.9 v(xdut.vbg)=0.78

* Trapezoidal integration stalls at the first falling clock edge while the supply ramps (timestep
* too small at the search's output bridge); Gear integration runs through it.
.options method=gear

* KLU in place of Sparse 1.3: the figures of run J to within 0.004 dB, in less time (run K,
* notes/ci-run-time.md). The noise decks keep Sparse 1.3, since ngspice has no .noise under KLU.
.options klu

.control
set num_threads=1
save v(xdut.gp) v(xdut.gn) v(xdut.vbg)
op
let bias_on = v(xdut.vbg) gt 0.3
echo "op_on = $&bias_on"
set gp_op = $&v(xdut.gp)
set gn_op = $&v(xdut.gn)
delete all
save v(vdd) v(ifp) v(ifn) v(rstn) v(done) v(clk) v(pre) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(xdut.gp) v(xdut.gn)
* The run ends 50 ns after done rises near 1.48 us (trelease 1.1 us), once the residual window has passed.
tran 10p 1.53u 0 10p
let half = v(vdd)[length(time)-1]/2
meas tran t_pre when v(pre)=half fall=1
* gates averaged over 41 LO periods before pre falls: the LO's common mode ripples them by ~35 mV
let t_from = t_pre - 41/2.44e9
meas tran gp_at avg v(xdut.gp) from=$&t_from to=$&t_pre
meas tran gn_at avg v(xdut.gn) from=$&t_from to=$&t_pre
let error_p = abs(gp_at - $gp_op)
let error_n = abs(gn_at - $gn_op)
let gate_error_mv = 1000*max(error_p, error_n)
echo "gate_error_mv = $&gate_error_mv"
let ifd = v(ifp)-v(ifn)
let rst = v(rstn)
let done = v(done)
let clock = v(clk)
wrdata powerup.txt ifd rst done clock v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
