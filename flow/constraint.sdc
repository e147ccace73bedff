current_design sequencer

# CLOCK
create_clock -name clk -period 10.0 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ENVIRONMENT
# The benches drive clk and pd through buf_2 cells. The heaviest output, fast_n, carries about 80 fF of
# switch gates in the bias block.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.08 [all_outputs]

# POWER-DOWN
# pd has no relation to clk. At its release only sync[0] sees a D other than its clear value, so recovery
# and removal against a clock edge mean nothing; what matters is that pd reaches every flop well within the
# cycle that passes before sync[1] rises. The clear is held to half a period of pure wire and gate delay,
# and its removal check is waived.
set_input_delay 0.0 -clock clk [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports pd]

# OUTPUTS
# The outputs drive analog switches, not flops: they are asked to settle within half a cycle of the clock
# edge or of pd.
set_output_delay 5.0 -clock clk [all_outputs]
