source /opt/signoff/sdc.tcl

create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# Port delays count from the registers' mean clock arrival, the ideal edge until the tree is built.
# rst_n is timed like the other inputs, so its release meets recovery and removal at the registers.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 4.0 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 4.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
