Comparator alone: decision time, errors and current on the IF source impedance

.param cmsel=0
.param cm={cmsel < 0.5 ? 0.75 : vdd - 0.25}
.param dv=1m
.include ip/alrmix_comp.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND CAL
* clk is high for the first half of each 50 ns period and falls at 25 ns; cal rises
* at 210 ns, so the first decision starts at the falling edge at 225 ns
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50
vcal cal_src 0 pwl(0 0 210n 0 211n {vdd})
rcal cal_src cal 50

* INPUTS
* +dv for the decisions at 225, 275 and 325 ns, -dv for 375 to 475, +dv for 525 to 625;
* each step falls in a high clock phase, 20 ns (23 time constants) before the next decision
vinp sp 0 pwl(0 {cm+dv/2} 355n {cm+dv/2} 356n {cm-dv/2} 505n {cm-dv/2} 506n {cm+dv/2})
vinn sn 0 pwl(0 {cm-dv/2} 355n {cm-dv/2} 356n {cm+dv/2} 505n {cm+dv/2} 506n {cm-dv/2})
rinp sp inp 850
rinn sn inn 850
cinp inp 0 1p
cinn inn 0 1p

* DEVICE UNDER TEST
xdut vdd 0 inp inn clk cal out alrmix_comp
cout out 0 10f

* The SR latch has no reset, so its symmetric balance point is an operating point too
* and draws crossbar current: start it with out low.
.nodeset v(xdut.state)=0

.control
set num_threads=1
save vdd vdd#branch clk out inp xdut.x xdut.y
tran 0.02n 660n

let vdd_level = v(vdd)[0]
let half = vdd_level/2
let period = 50n
let separation = abs(v(xdut.x) - v(xdut.y))

* idle: one clock period with cal low, after the start has settled
meas tran idle_current avg vdd#branch from=100n to=150n
let idle_ua = -1e6*idle_current

* clocked: eight whole periods with cal high
meas tran run_current avg vdd#branch from=225n to=625n
let run_ua = -1e6*run_current

* each decision: clk falling at 50 % to x and y apart by half the supply,
* and out just before the rising edge that samples it
let expected = 0*vector(9)
let expected[0] = 1
let expected[1] = 1
let expected[2] = 1
let expected[6] = 1
let expected[7] = 1
let expected[8] = 1
let decide_worst = 0
let errors = 0
let unresolved = 0
let unsampled = 0
let decision = 0
repeat 9
  let edge_time = 224n + decision*period
  let t_fall = -1
  let t_apart = -1
  let out_level = -1
  meas tran t_fall when v(clk)=$&half fall=1 td=$&edge_time
  meas tran t_apart when separation=$&half rise=1 td=$&t_fall
  if t_fall < 0 | t_apart < t_fall
    let unresolved = unresolved + 1
  else
    let decide_worst = max(decide_worst, t_apart - t_fall)
  end
  let sample_time = edge_time + 25n
  meas tran out_level find v(out) at=$&sample_time
  if out_level < 0
    let unsampled = unsampled + 1
  else
    if (out_level > half) <> expected[decision]
      let errors = errors + 1
    end
  end
  let decision = decision + 1
end

* kick into the IF while the comparator is held in reset
meas tran kick_pp pp v(inp) from=100n to=200n
let idle_kick_uv = 1e6*kick_pp

let decide_ns = 1e9*decide_worst
echo "idle_ua = $&idle_ua"
echo "run_ua = $&run_ua"
echo "idle_kick_uv = $&idle_kick_uv"
if unsampled = 0
  echo "errors = $&errors"
else
  echo "out not sampled at $&unsampled decisions: errors not printed"
end
if unresolved = 0
  echo "decide_ns = $&decide_ns"
else
  echo "x and y did not separate at $&unresolved decisions: decide_ns not printed"
end
.endc
.end
