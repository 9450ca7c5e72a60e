rfcouple_pre: the pre switches take the gates from 0 V to vbg within a 1 us pulse, RF port at rest
.include benches/package.spice
.include ip/alrmix_rfcouple.spice

* vbg comes from the corner's parameters (the bias's output at that corner).
.param tstart=20n tedge=1n tpre=1u
.csparam tend={tstart+tedge+tpre}
.csparam vbias={vbg}

* BIAS
Vbg vbg 0 {vbg}

Xdut rfp rfn vbg pre gp gn 0 alrmix_rfcouple

* RF PORT
Xrf rfp rfn 0 alrmix_rf_port emf=0

* GATE LOAD
* 0.33 pF a side is Cgg of the core's 40 gm fingers (3.5/0.35 um) at vbg with the drain at 0.47 V, from an
* AC run at tt and ss_cold; 0.4 pF adds Cn, the bank's units on the gate and the wiring.
Cgp gp 0 0.4p
Cgn gn 0 0.4p

* PRE PULSE
* The pulse drives the level model's reference terminal, so pre sees it through the logic's 50 ohm.
Vpulse pulse 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tpre} 1)
Xpre pre pulse alrmix_level level=0

* The gates start at 0 V, as at power-up or wake, when the bias is up and Rb with Cc (4.6 us) has
* not yet followed. .ic holds them there for the initial operating point only.
.ic v(gp)=0 v(gn)=0
.tran 1n {tstart+2*tedge+tpre+20n}
.save v(gp) v(gn) v(pre)

.control
set num_threads=1
run
meas tran gp_end find v(gp) at=$&tend
meas tran gn_end find v(gn) at=$&tend
let gp_error_mv = abs(gp_end - vbias)*1000
let gn_error_mv = abs(gn_end - vbias)*1000
let gate_error_mv = (gp_error_mv gt gn_error_mv)*gp_error_mv + (gp_error_mv le gn_error_mv)*gn_error_mv
echo "gp_error_mv = $&gp_error_mv"
echo "gn_error_mv = $&gn_error_mv"
echo "gate_error_mv = $&gate_error_mv"
.endc
.end
