# CLOCK
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# cmp comes from the comparator's latch, which decides within 10 ns of the falling edge and holds the
# decision until the next falling edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 [get_ports {cmp rst_n}]
set_input_delay -clock clk -max 35 [get_ports cmp]
set_input_delay -clock clk -min 25 [get_ports cmp]

# rst_n is asynchronous to clk and reaches only the synchroniser's clear pins.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# OUTPUTS
# d, cal and pre drive the DAC's bit drivers, the comparator's clock gate and the Rb switches, which
# are given 10 ns of the cycle.
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
