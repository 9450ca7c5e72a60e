* SEARCH LOGIC
* alrmix_sar verilated into d_cosim (make sar-cosim), with logic-level inputs and outputs that drive
* the IP through 50 ohm with 0.5 ns edges. done is for the bench only. The inputs switch at 35 and
* 65 % of vdd, as a CMOS input with hysteresis; a single threshold chatters while the supply ramps.
.subckt alrmix_search clk rstn cmp pre cal d0 d1 d2 d3 d4 d5 done
.model to_logic adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=0.1n fall_delay=0.1n
.model to_level dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
.model search d_cosim simulation="$ROOT/build/sar/alrmix_sar_cosim.so" delay=0.5n
ain [clk rstn cmp] [clk_d rstn_d cmp_d] to_logic
asar [cmp_d rstn_d clk_d] [done_d pre_d cal_d d5_d d4_d d3_d d2_d d1_d d0_d] search
aout [done_d pre_d cal_d d5_d d4_d d3_d d2_d d1_d d0_d] [done pre_l cal_l d5_l d4_l d3_l d2_l d1_l d0_l] to_level
Rpre pre_l pre 50
Rcal cal_l cal 50
Rd0 d0_l d0 50
Rd1 d1_l d1 50
Rd2 d2_l d2 50
Rd3 d3_l d3 50
Rd4 d4_l d4 50
Rd5 d5_l d5 50
.ends alrmix_search
