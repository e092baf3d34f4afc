# Calibration logic constraints

# Define the 25 MHz reference clock
create_clock -name clk -period 40.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Bound the asynchronous inputs and drop their hold checks
# COMP ends a trial at the sampling flop, so its delay moves the timeout (2.5 ns is about one trim step).
set_max_delay -ignore_clock_latency 2.5 -from [get_ports comp]
# COMP is asynchronous, so the sampling flop keeps no hold check against it.
set_false_path -hold -from [get_ports comp]
# RST_N only clears registers and releases the reset synchroniser, so one cycle is enough.
set_max_delay -ignore_clock_latency 40.0 -from [get_ports rst_n]
# RST_N is asynchronous, so the clears keep no removal check against it.
set_false_path -hold -from [get_ports rst_n]

# Budget the outputs into the analog core
# START opens the ramp switch, so its delay also moves the timeout. Every output must settle within 5 ns of the edge.
set_output_delay -clock clk -max 35.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
