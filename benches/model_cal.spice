* SUPPLY AND SOURCES: RF source at rest, LO quiet until a run turns it on
.param lo_emf=0
Vdd vdd 0 {vdd}
Xrf rfp rfn 0 alrmix_rf_port emf=0
Xlo lop lon 0 alrmix_lo_port emf={lo_emf}
Xif ifp ifn 0 alrmix_if_load

* CONTROL HELD: code 32, cal and pre low, clock high
* The clock falls once at 2 ns, so a comparator trial makes one decision after a settled precharge.
Vd0 d0_l 0 dc 0
Vd1 d1_l 0 dc 0
Vd2 d2_l 0 dc 0
Vd3 d3_l 0 dc 0
Vd4 d4_l 0 dc 0
Vd5 d5_l 0 dc {vdd}
Vcal cal_l 0 dc 0
Vpre pre_l 0 dc 0
Vclk clk_l 0 pulse({vdd} 0 2n 1n 1n 30n 60n)
Rd0 d0_l d0 50
Rd1 d1_l d1 50
Rd2 d2_l d2 50
Rd3 d3_l d3 50
Rd4 d4_l d4 50
Rd5 d5_l d5 50
Rcal cal_l cal 50
Rpre pre_l pre 50
Rclk clk_l clk 50

Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
Xdut vdd 0 rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp cn0 cn1 cn2 cn3 cn4 alrmix
Ccmp cmp 0 5f

* The decision latch has no reset: start it in one state, not at its balanced midpoint.
.nodeset v(xdut.xcomp.state)=0

* QUAD HOLD
* Closed (1 mohm) for the operating points and comparator trials, holding each switch gate at vlo plus
* or minus its LO peak, and open (1 Tohm) otherwise. The LO reaches the gates through Cl, so a DC
* level at the pads would not hold the quad.
Vholdp hp 0 dc 0
Vholdn hn 0 dc 0
Rholdp hp xdut.glp 1e12
Rholdn hn xdut.gln 1e12

* IF SHIFT
* A differential current into the IF pins moves ifp - ifn across the comparator's trip point on the
* pins' own impedance and common mode. Istep gives the same impedance with the LO running; its step
* lies beyond every run until it is moved.
Ishift ifp ifn dc 0
Istep ifp ifn dc 0 pwl(0 0 1u 0 1.001u 5u)

* KLU in place of Sparse 1.3: the figures of run J to within 0.004 dB, in less time (run K,
* notes/ci-run-time.md). The noise decks keep Sparse 1.3, since ngspice has no .noise under KLU.
.options klu

.control
set num_threads=1

* LO PEAK AT THE GATES
* Each pad source carries half the LO port's 0.894 V EMF.
op
let vdd_level = v(vdd)
let vlo = v(xdut.glp)
set vdd_value = "$&vdd_level"
set vlo_value = "$&vlo"
alter @v.xlo.vep[acmag] = 0.447
alter @v.xlo.ven[acmag] = 0.447
alter @v.xlo.ven[acphase] = 180
ac lin 1 2.44g 2.44g
let peak = mag(v(xdut.glp))
let high = $vlo_value + peak
let low = $vlo_value - peak
set gate_high = "$&high"
set gate_low = "$&low"
echo "lo_peak $&peak"
echo "vlo $vlo_value"
alter @v.xlo.vep[acmag] = 0
alter @v.xlo.ven[acmag] = 0
destroy all

* OPERATING POINTS
* Code 32, code 32 with each lower bit set, code 0, and code 32 with cal high, in each quad state.
alter Rholdp = 1m
alter Rholdn = 1m
foreach sign 1 -1
  if $sign > 0
    set state = a
    alter Vholdp dc = $gate_high
    alter Vholdn dc = $gate_low
  else
    set state = b
    alter Vholdp dc = $gate_low
    alter Vholdn dc = $gate_high
  end
  op
  let ifd = v(ifp) - v(ifn)
  echo "op $state code32 $&ifd"
  destroy all
  foreach bit 0 1 2 3 4
    alter vd$bit dc = $vdd_value
    op
    let ifd = v(ifp) - v(ifn)
    echo "op $state bit$bit $&ifd"
    destroy all
    alter vd$bit dc = 0
  end
  alter vd5 dc = 0
  op
  let ifd = v(ifp) - v(ifn)
  echo "op $state code0 $&ifd"
  destroy all
  alter vd5 dc = $vdd_value
  alter vcal dc = $vdd_value
  op
  let ifd = v(ifp) - v(ifn)
  echo "op $state cal $&ifd"
  destroy all
  alter vcal dc = 0
end

* COMPARATOR TRIP
* Quad in state a, code 32, cal high. The shift per ampere comes from two operating points, and the
* bisection steers ifp - ifn from -6 to 6 mV. Each trial prints the IF difference at its start
* and the latch inputs and output at its end.
alter Vholdp dc = $gate_high
alter Vholdn dc = $gate_low
alter vcal dc = $vdd_value
op
let ifd = v(ifp) - v(ifn)
set ifd_zero = "$&ifd"
destroy all
alter Ishift dc = 10u
op
let ifd = v(ifp) - v(ifn)
let ohms = (ifd - $ifd_zero) / 10u
set shift_ohms = "$&ohms"
echo "shift_ohms $shift_ohms"
destroy all
save v(cmp) v(ifp) v(ifn) v(xdut.xcomp.set_n) v(xdut.xcomp.reset_n)
set low = -6m
set high = 6m
repeat 7
  let middle = ($low + $high) / 2
  let current = (middle - $ifd_zero) / $shift_ohms
  alter Ishift dc = $&current
  tran 0.05n 14n
  let last = length(v(cmp)) - 1
  let start = v(ifp)[0] - v(ifn)[0]
  let set_level = v(xdut.xcomp.set_n)[last]
  let reset_level = v(xdut.xcomp.reset_n)[last]
  let out_level = v(cmp)[last]
  * Within 0.1 mV of the trip point the latch may not have settled by 14 ns at ss_cold: neither input
  * has fallen, or the losing one has not yet come back to vdd. Such a trial is run again up to 27 ns,
  * the 25 ns of low clock that the search leaves it.
  let rail_low = 0.2 * $vdd_value
  let rail_high = 0.8 * $vdd_value
  let settled_high = (set_level lt rail_low) & (reset_level gt rail_high) & (out_level gt rail_high)
  let settled_low = (reset_level lt rail_low) & (set_level gt rail_high) & (out_level lt rail_low)
  if (settled_high | settled_low) eq 0
    echo "late $&start"
    destroy all
    tran 0.05n 27n
    let last = length(v(cmp)) - 1
    let start = v(ifp)[0] - v(ifn)[0]
    let set_level = v(xdut.xcomp.set_n)[last]
    let reset_level = v(xdut.xcomp.reset_n)[last]
    let out_level = v(cmp)[last]
  end
  echo "trial $&start $&set_level $&reset_level $&out_level"
  set middle_value = "$&middle"
  if reset_level > $vdd_value / 2
    set high = $middle_value
  else
    set low = $middle_value
  end
  destroy all
end

* OFFSET AND IMPEDANCE WITH THE LO RUNNING
* The held states miss the offset that the switches' own mismatch gives while they commutate, so vos
* comes from the whole circuit with the LO on, code 32 and cal low, as the mean IF over the 20 LO
* periods up to 22 ns. The quad also lowers the IF impedance while it commutates, so the held steps
* are scaled by the shift that 5 uA of Istep gives over the 20 periods up to 35 ns.
alter Ishift dc = 0
alter vcal dc = 0
alter Rholdp = 1e12
alter Rholdn = 1e12
alter Vholdp dc = 0
alter Vholdn dc = 0
alter @v.xlo.vep[sin] = [ 0 0.447 2.44g ]
alter @v.xlo.ven[sin] = [ 0 -0.447 2.44g ]
alter @istep[pwl] = [ 0 0 22n 0 22.1n 5u ]
save v(ifp) v(ifn)
tran 10p 35n 0 10p
let ifd = v(ifp) - v(ifn)
wrdata model_cal_lo.txt ifd
destroy all
.endc
