sar_tb: the search in d_cosim against the Verilog-A model, final code and cycle count checked
.include $SIGNOFF_HEADER
.include $ROOT/benches/package.spice
.include search.spice

* MODEL
.model mixer alrmix vos=0 step0=3.4m step1=6.8m step2=13.6m step3=27.2m step4=54.4m step5=108.8m vcal=1.7m vcmp=0

* SUPPLY AND SOURCES
* RF and LO sources are at rest. The offset, trim and comparator terms that the search acts on do not
* depend on them, and a running LO would only shorten the time step.
Vdd vdd 0 {vdd}
Xrf rfp rfn 0 alrmix_rf_port emf=0
Xlo lop lon 0 alrmix_lo_port emf=0
Xif ifp ifn 0 alrmix_if_load

* CLOCK AND RESET
* 20 MHz with rising edges at 25 + 50k ns; rst_n released at 60 ns, mid-cycle.
Vclk clk_source 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 60n 0 61n {vdd})
Rrst rst_source rstn 50

* SEARCH
Xsearch clk rstn cmp pre cal d0 d1 d2 d3 d4 d5 done alrmix_search
Xcn cn0 cn1 cn2 cn3 cn4 0 alrmix_bank_code code={cn_code}
Nmix vdd 0 rfp rfn lop lon ifp ifn d0 d1 d2 d3 d4 d5 clk cal pre cmp cn0 cn1 cn2 cn3 cn4 mixer
Ccmp cmp 0 5f

.save v(clk) v(rstn) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.control
set num_threads=1

* CASES
*    1, 2  offsets either side of zero
*    3, 4  ends of the trim range, codes 0 and 63
*    5, 6  beyond the range on both sides
*    7, 8  0.85 mV (a quarter LSB) above and below 1.7 mV, where code 32 changes to 31
*    9, 10 the same about -15.3 mV, where code 37 changes to 36
*   11, 12 unequal steps off their binary weights, comparator offsets of either sign
compose c_vos   values  20m   (-20m) 108m  (-105m) 150m (-150m) 2.55m  0.85m  (-14.45m) (-16.15m) (-31m) 47m
compose c_step0 values  3.4m  3.4m   3.4m  3.4m   3.4m  3.4m   3.4m   3.4m   3.4m    3.4m    3.1m   3.1m
compose c_step1 values  6.8m  6.8m   6.8m  6.8m   6.8m  6.8m   6.8m   6.8m   6.8m    6.8m    7.2m   7.2m
compose c_step2 values  13.6m 13.6m  13.6m 13.6m  13.6m 13.6m  13.6m  13.6m  13.6m   13.6m   12.9m  12.9m
compose c_step3 values  27.2m 27.2m  27.2m 27.2m  27.2m 27.2m  27.2m  27.2m  27.2m   27.2m   28.4m  28.4m
compose c_step4 values  54.4m 54.4m  54.4m 54.4m  54.4m 54.4m  54.4m  54.4m  54.4m   54.4m   52.6m  52.6m
compose c_step5 values  108.8m 108.8m 108.8m 108.8m 108.8m 108.8m 108.8m 108.8m 108.8m 108.8m 111.5m 111.5m
compose c_vcal  values  1.7m  1.7m   1.7m  1.7m   1.7m  1.7m   1.7m   1.7m   1.7m    1.7m    1.5m   1.5m
compose c_vcmp  values  0     0      0     0      0     0      0      0      0       0       2.3m   (-1.8m)

* done rises on the 8th rising edge after the release, two for the synchroniser and six decisions
let cycles_expected = 8
let period = 50n
let half = 0.9
let cases = length(c_vos)
echo "cases = $&cases"

* ONE CASE
* benches/sar_tb.sh runs each case in an ngspice of its own and writes its index here. Within one
* ngspice, d_cosim after a reset gave the model codes that the search never drove
* (notes/sar-tb-cosim-reset.md).
let index = $CASE
let vos = c_vos[index]
let step0 = c_step0[index]
let step1 = c_step1[index]
let step2 = c_step2[index]
let step3 = c_step3[index]
let step4 = c_step4[index]
let step5 = c_step5[index]
let vcal = c_vcal[index]
let vcmp = c_vcmp[index]
altermod mixer vos = $&vos
altermod mixer step0 = $&step0
altermod mixer step1 = $&step1
altermod mixer step2 = $&step2
altermod mixer step3 = $&step3
altermod mixer step4 = $&step4
altermod mixer step5 = $&step5
altermod mixer vcal = $&vcal
altermod mixer vcmp = $&vcmp

* REFERENCE SEARCH
* ifp - ifn with cal high at each trial code against the comparator's trip point
let expected = 32
let trial = 32
repeat 6
  let difference = vos - vcal + step5 * (floor(expected / 32) - 1)
  let difference = difference + step4 * (floor(expected / 16) - 2 * floor(expected / 32))
  let difference = difference + step3 * (floor(expected / 8) - 2 * floor(expected / 16))
  let difference = difference + step2 * (floor(expected / 4) - 2 * floor(expected / 8))
  let difference = difference + step1 * (floor(expected / 2) - 2 * floor(expected / 4))
  let difference = difference + step0 * (expected - 2 * floor(expected / 2))
  if difference gt vcmp
    let expected = expected - trial
  end
  let trial = floor(trial / 2)
  let expected = expected + trial
end

* SEARCH ON THE MODEL
* A measure that fails keeps the value set here, which fails the case.
tran 0.1n 500n
let bit0 = -1
let bit1 = -1
let bit2 = -1
let bit3 = -1
let bit4 = -1
let bit5 = -1
let t_clock = -1
let t_release = -1
let t_done = -1
meas tran bit0 find v(d0) at=490n
meas tran bit1 find v(d1) at=490n
meas tran bit2 find v(d2) at=490n
meas tran bit3 find v(d3) at=490n
meas tran bit4 find v(d4) at=490n
meas tran bit5 find v(d5) at=490n
meas tran t_clock when v(clk)=half rise=1
meas tran t_release when v(rstn)=half rise=1
meas tran t_done when v(done)=half rise=1
let code_seen = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half) + 8 * (bit3 gt half)
let code_seen = code_seen + 16 * (bit4 gt half) + 32 * (bit5 gt half)
if (bit0 lt 0) | (bit1 lt 0) | (bit2 lt 0) | (bit3 lt 0) | (bit4 lt 0) | (bit5 lt 0)
  let code_seen = -1
end

* the rising edge that set done, and the rising edges from the release up to it
let cycles = -1
if (t_clock gt 0) & (t_release gt 0) & (t_done gt t_release)
  let edge_done = t_clock + period * floor((t_done - t_clock) / period)
  let cycles = floor((edge_done - t_release) / period) + 1
end

let case_failed = (code_seen ne expected) | (cycles ne cycles_expected)
let number = index + 1
echo "case $&number: vos $&vos, vcmp $&vcmp, code $&code_seen (reference $&expected), cycles $&cycles (fixed $&cycles_expected), failed $&case_failed"
.endc
.end
