model switching: the core's conversion with the LO running, gates and IF pins held by ideal sources
.include benches/package.spice
.include ip/alrmix_core.spice
.include ip/alrmix_bias.spice
* vif (IF common mode), alo (LO peak at each switch gate) and vrf (RF at the gates), from the bench
.include core_bias.spice

* A small differential RF at the gates and the LO at the switch gates as sines about the bias, IF pins
* held, so what is measured is the quad's own conversion of the pair's current. The 100 ns window
* after a 20 ns settle holds whole periods of 10 MHz, 2.44 GHz and 2.45 GHz.

Vdd vdd 0 {vdd}
Xbias vdd 0 vbg vlo vbp alrmix_bias

Egate gb 0 vbg 0 1
Vgp gp gb dc 0 sin(0 {vrf/2} 2.45g)
Vgn gn gb dc 0 sin(0 {-vrf/2} 2.45g)
Bglp glp 0 v = v(vlo) + alo * sin(2 * pi * 2.44e9 * time)
Bgln gln 0 v = v(vlo) - alo * sin(2 * pi * 2.44e9 * time)
Vifp ifp 0 dc {vif}
Vifn ifn 0 dc {vif}
Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
X1 gp gn glp gln ifp ifn dp dn vdd 0 cn0 cn1 cn2 cn3 cn4 alrmix_core

.save i(vifp) i(vifn)
.control
set num_threads=1
tran 20p 120n 0 20p
let steered = i(vifn) - i(vifp)
wrdata switching.txt steered
.endc
.end
