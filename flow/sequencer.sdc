# Sequencer constraints
create_clock -name clk -period 10 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# PD comes from a register on CLK and moves at most 2 ns after the edge.
# WAKE is set by pins and is timed like PD.
set_input_delay -clock clk -max 2.0 [get_ports {PD WAKE[*]}]
set_input_delay -clock clk -min 0.1 [get_ports {PD WAKE[*]}]

# RST_N is asynchronous, so it keeps a bound on its delay and no hold check
set_max_delay 10 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# Periphery controls
set_output_delay -clock clk -max 2.0 [get_ports {READY CLAMP ISO_B HDR_OFF}]
set_output_delay -clock clk -min 0.0 [get_ports {READY CLAMP ISO_B HDR_OFF}]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
