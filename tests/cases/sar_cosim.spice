SAR search in d_cosim against a threshold comparator

.param vdd=1.8
.param offset=-49m      ; IF offset seen by the comparator: the search must cancel it
.param lsb=4m           ; trim step per code
.param period=50n       ; 20 MHz
.param release=112n     ; rst_n rises mid-cycle, between the edges at 75 and 125 ns

* SOURCES
vclk clk_src 0 pulse(0 {vdd} 25n 1n 1n {period/2-1n} {period})
rclk clk_src clk_a 50
vrst rst_src 0 pwl(0 0 {release} 0 {release+1n} {vdd})
rrst rst_src rst_a 50

* BRIDGES
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
aclk [clk_a rst_a] [clk rst_n] to_logic
acode [d5 d4 d3 d2 d1 d0 cal pre done] [d5_a d4_a d3_a d2_a d1_a d0_a cal_a pre_a done_a] to_level

* SEARCH
.model search d_cosim simulation="./alrmix_sar_cosim.so" delay=1n
asar [cmp rst_n clk] [done pre cal d5 d4 d3 d2 d1 d0] search

* COMPARATOR
* It decides at the falling clock edge and holds until the next one, as the
* StrongARM does, so the SAR samples a settled decision at the rising edge.
bcode code 0 v=(32*v(d5_a)+16*v(d4_a)+8*v(d3_a)+4*v(d2_a)+2*v(d1_a)+v(d0_a))/{vdd}
bdiff diff 0 v={offset}+{lsb}*(v(code)-32)
.model above adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n
acmp [diff] [decision] above
.model invert d_inverter rise_delay=1n fall_delay=1n
aclkn clk clk_n invert
.model hold d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n ic=0
ahold decision clk_n null_set null_reset cmp cmp_n hold
.model low d_pulldown
aset null_set low
areset null_reset low

.control
set num_threads=1
save code cal_a pre_a done_a rst_a clk_a
tran 0.1n 1u
let half = 0.9
let period = 50n
meas tran t_clock when v(clk_a)=half rise=1
meas tran t_release when v(rst_a)=half rise=1
meas tran t_done when v(done_a)=half rise=1
meas tran t_cal when v(cal_a)=half rise=1
meas tran t_pre when v(pre_a)=half fall=1
let held_time = t_release - 2n
meas tran code_held find v(code) at=$&held_time
meas tran pre_held find v(pre_a) at=$&held_time
meas tran cal_held find v(cal_a) at=$&held_time
meas tran done_held find v(done_a) at=$&held_time
meas tran code_end find v(code) at=990n
meas tran done_level find v(done_a) at=990n
meas tran cal_level find v(cal_a) at=990n
let final_code = floor(code_end + 0.5)
* rising clock edges after the release, up to the one that sets each signal
let edge_done = t_clock + period*floor((t_done - t_clock)/period)
let edge_cal = t_clock + period*floor((t_cal - t_clock)/period)
let edge_pre = t_clock + period*floor((t_pre - t_clock)/period)
let cycles = floor((edge_done - t_release)/period) + 1
let cal_cycles = floor((edge_cal - t_release)/period) + 1
let pre_cycles = floor((edge_pre - t_release)/period) + 1
let done_end = floor(done_level/(2*half) + 0.5)
let cal_end = floor(cal_level/(2*half) + 0.5)
let reset_code = floor(code_held + 0.5)
let reset_pre = floor(pre_held/(2*half) + 0.5)
let reset_cal = floor(cal_held/(2*half) + 0.5)
let reset_done = floor(done_held/(2*half) + 0.5)
echo "reset_code = $&reset_code"
echo "reset_pre = $&reset_pre"
echo "reset_cal = $&reset_cal"
echo "reset_done = $&reset_done"
echo "final_code = $&final_code"
echo "cycles = $&cycles"
echo "cal_rise_cycles = $&cal_cycles"
echo "pre_fall_cycles = $&pre_cycles"
echo "done_end = $&done_end"
echo "cal_end = $&cal_end"

* code on d after each rising edge from the release on, 10 ns into the cycle
let first_edge = t_clock + period*ceil((t_release - t_clock)/period)
let edge = 1
repeat 12
  let sample_time = first_edge + (edge - 1)*period + 10n
  meas tran seen find v(code) at=$&sample_time
  let seen_code = floor(seen + 0.5)
  echo "code_edge$&edge = $&seen_code"
  let edge = edge + 1
end
.endc
.end
