* LO RUNNING
* The reset rebuilds the circuit with the LO on. The held operating point in state a is taken again
* first, to show that the mismatch sample stays across alterparam and reset.
.control
alterparam lo_emf = 0.894
reset
save v(ifp) v(ifn)
alter Rholdp = 1m
alter Rholdn = 1m
alter Vholdp dc = $gate_high
alter Vholdn dc = $gate_low
op
let ifd = v(ifp) - v(ifn)
echo "reset a code32 $&ifd"
destroy all

alter Rholdp = 1e12
alter Rholdn = 1e12
alter Vholdp dc = 0
alter Vholdn dc = 0
tran 10p 100n 0 10p
let ifd = v(ifp) - v(ifn)
wrdata model_cal_check.txt ifd
destroy all

* STEP WITH THE LO RUNNING
* Code 33 for the lowest step, against the one the bench scales from the held states.
alter vd0 dc = $vdd_value
tran 10p 50n 0 10p
let ifd = v(ifp) - v(ifn)
wrdata model_cal_check_step.txt ifd
.endc
