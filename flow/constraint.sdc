current_design puttank_cal

# CLOCKS
create_clock -name clk_ref -period 40.0 [get_ports clk_ref]
create_clock -name div -period 5.0 [get_ports div]

# The window enters the div domain through a two-flop synchroniser, and the count is read back
# only after the window has closed plus two clk_ref cycles, so no path between the domains is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks div]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]
set inputs [get_ports {rst_n start}]
set outputs [get_ports {band[*] en clamp hold done}]
set_input_delay {*}$outside -max 8.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 8.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
