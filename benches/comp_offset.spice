Comparator alone: input-referred offset on the IF source impedance, by bisection

.param cmsel=0
.param cm={cmsel < 0.5 ? 0.75 : vdd - 0.25}
.param dv=0
.include ip/alrmix_comp.spice

* SUPPLY
vdd vdd 0 {vdd}

* CLOCK AND CAL
* clk falls at 25 and 75 ns; out is read before the rising edges at 50 and 100 ns
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clk_src clk 50
vcal cal_src 0 pwl(0 0 10n 0 11n {vdd})
rcal cal_src cal 50

* INPUTS
* the IF pins' own source: 850 ohm loads and 1 pF a side
vinp sp 0 {cm+dv/2}
vinn sn 0 {cm-dv/2}
rinp sp inp 850
rinn sn inn 850
cinp inp 0 1p
cinn inn 0 1p

* DEVICE UNDER TEST
xdut vdd 0 inp inn clk cal out alrmix_comp
cout out 0 10f

.nodeset v(xdut.state)=0

.control
set num_threads=1
save out vdd

* Each trial is a fresh run at one dv, and the mismatch sample stays across alterparam.
* The second decision is judged: it follows a whole precharge phase, as every decision
* of the search does.
let low = -30m
let high = 30m
let trial = 0
let first_differs = 0
let unsampled = 0

* BRACKET
alterparam dv = -30m
reset
tran 0.02n 100n
let level_low = -1
meas tran level_low find v(out) at=99n
let vdd_level = v(vdd)[0]
set vdd_value = $&vdd_level
set low_value = $&level_low
destroy all
alterparam dv = 30m
reset
tran 0.02n 100n
let level_high = -1
meas tran level_high find v(out) at=99n
set high_value = $&level_high
destroy all
let half = $vdd_value/2
set half_value = $&half
let bracket_ok = ($low_value ge 0) & ($low_value lt half) & ($high_value gt half)

* BISECTION
if bracket_ok
  repeat 12
    let middle = (low + high)/2
    alterparam dv = $&middle
    reset
    tran 0.02n 100n
    let level_first = -1
    let level_second = -1
    meas tran level_first find v(out) at=49n
    meas tran level_second find v(out) at=99n
    set first_value = $&level_first
    set second_value = $&level_second
    destroy all
    if $second_value lt -0.5
      let unsampled = unsampled + 1
    end
    if ($first_value > $half_value) <> ($second_value > $half_value)
      let first_differs = first_differs + 1
    end
    if $second_value > $half_value
      let high = middle
    else
      let low = middle
    end
  end
end

* The trip point is the dv at which out turns high: the search settles the IF there.
let offset_mv = 1e3*(low + high)/2
if bracket_ok & (unsampled = 0)
  echo "offset_mv = $&offset_mv"
  echo "first_differs = $&first_differs"
else
  echo "trip point outside +-30 mV or out not sampled: offset not printed"
end
.endc
.end
