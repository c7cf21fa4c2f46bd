# harcap sequencer constraints

current_design harcap_seq

# clock, 20 MHz
# Uncertainty is for setup only, and the flow's hold margin stands for it on hold.
set period 50.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# inputs and outputs
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports {EN TM RANGE RSTN CQ}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# derate 5% both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
