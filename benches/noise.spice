noise: SSB noise-figure estimate, quad held in each switched state
* An estimate: ngspice has no periodic noise analysis and its devices are silent in transient.
.include benches/package.spice
.include ip/alrmix_rfcouple.spice
.include ip/alrmix_locouple.spice
.include ip/alrmix_core.spice
.include ip/alrmix_bias.spice
.include ip/alrmix_dac.spice
.include ip/alrmix_comp.spice
.include ip/alrmix.spice

* SUPPLY AND SOURCES: RF source resistors noiseless
Vdd vdd 0 {vdd}
Xrf rfp rfn 0 alrmix_rf_port noisy=0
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

* QUAD HOLD
* Open (1 Tohm) for the transient; closed (1 mohm) for .noise, holding each switch gate at
* vlo plus or minus the LO peak it sees.
Vholdp hp 0 dc 0
Vholdn hn 0 dc 0
Rholdp hp xdut.glp 1e12
Rholdn hn xdut.gln 1e12

* NOISE REFERENCE: .noise needs an input source; only the output density is used
Vref ref 0 dc 0 ac 1
Rref ref 0 1k noisy=0

.control
set num_threads=1
save v(ifp) v(ifn) v(xrf.ep) v(xrf.en) v(xdut.glp)
tran 10p 300n 0 10p
let ifd = v(ifp)-v(ifn)
let emf = v(xrf.ep)-v(xrf.en)
wrdata noise_tran.txt ifd emf
meas tran gate_pp pp v(xdut.glp) from=200n to=300n
meas tran gate_mean avg v(xdut.glp) from=200n to=300n
let peak = gate_pp/2
let high = gate_mean + peak
let low = gate_mean - peak
echo "lo_peak_v = $&peak"
set high_v = $&high
set low_v = $&low
delete all
alter Rholdp = 1m
alter Rholdn = 1m
alter Vholdp dc = $high_v
alter Vholdn dc = $low_v
noise v(ifp,ifn) Vref lin 57 1meg 15meg
setplot noise1
wrdata noise_a.txt onoise_spectrum
alter Vholdp dc = $low_v
alter Vholdn dc = $high_v
noise v(ifp,ifn) Vref lin 57 1meg 15meg
setplot noise3
wrdata noise_b.txt onoise_spectrum
.endc
.end
