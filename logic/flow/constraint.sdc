current_design sar_ctrl
source /opt/signoff/sdc.tcl

create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [get_ports {rst_n start manual code_in[*]}]
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 8 $inputs
set_input_delay {*}$outside -min 0.5 $inputs

# cmp comes from the comparator latch, which cmpclk strobes at the falling edge
set_input_delay {*}$outside -clock_fall -max 8 [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0.5 [get_ports cmp]

set_output_delay {*}$outside -max 8 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
