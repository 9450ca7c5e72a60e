alrmix LO coupling: LO amplitude at the switch gates
.param tstart=5n
.param tstop={tstart + 48/2.44g}
* vlo at the bias's value at tt (runs/op.txt). The network is linear and passive, so vlo moves neither the
* gates' amplitude nor their match to it, and one value serves every corner.
.param vlo_dc=1.302
.csparam tstart={tstart}
.csparam vlo_dc={vlo_dc}

xlo lop lon 0 alrmix_lo_port
vlo vlo 0 dc {vlo_dc}
xloc lop lon vlo glp gln 0 alrmix_locouple
* the quad's gate capacitance estimate
cgp glp 0 0.1p
cgn gln 0 0.1p

.include benches/package.spice
.include ip/alrmix_locouple.spice

* The run starts from the operating point and the window holds exactly 48 LO cycles, so the averages are
* the gates' DC.
.tran 2p {tstop} 0 2p
.save v(glp) v(gln)

.control
set num_threads=1
run
meas tran glp_max max v(glp) from=$&tstart
meas tran glp_min min v(glp) from=$&tstart
meas tran gln_max max v(gln) from=$&tstart
meas tran gln_min min v(gln) from=$&tstart
meas tran glp_avg avg v(glp) from=$&tstart
meas tran gln_avg avg v(gln) from=$&tstart

* PEAK AT EACH GATE
let glp_peak = (glp_max - glp_min)/2
let gln_peak = (gln_max - gln_min)/2
echo "gate_peak_v = $&glp_peak"
echo "gate_peak_v = $&gln_peak"
let spread = abs(glp_peak - gln_peak)/(glp_peak + gln_peak)*200
echo "gate_peak_spread_pct = $&spread"

* GATE DC AGAINST VLO
let error_p = abs(glp_avg - vlo_dc)*1000
let error_n = abs(gln_avg - vlo_dc)*1000
let gate_dc_error_mv = max(error_p, error_n)
echo "gate_dc_error_mv = $&gate_dc_error_mv"
.endc
.end
