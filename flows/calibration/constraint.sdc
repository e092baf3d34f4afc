# Calibration logic constraints

# Define the 25 MHz reference clock
create_clock -name clk -period 40.0 [get_ports clk]

# Define GATE's fastest cycle, 100 ns high and then a 20 ns low interval
# GATE clocks only OFF_SHORT and its arming flop, which takes the falling edge, so the low interval bounds that path.
create_clock -name gate -period 120.0 -waveform {0.0 100.0} [get_ports gate]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# Keep no paths between the two clocks
# BUSY clears the GATE flops asynchronously. It falls on a CLK edge that is asynchronous to GATE, and a GATE fall
# that meets it only arms OFF_SHORT one low interval later.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks gate]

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
# OFFCOMP ends an off trial at its synchroniser and a low interval at OFF_SHORT. Only the difference between the two
# paths moves the minimum off-time, so 1.5 ns, setup included, only keeps both short.
set_max_delay -ignore_clock_latency 1.5 -from [get_ports offcomp]
# OFFCOMP falls only after GATE has risen and the off ramp has discharged, so OFF_SHORT's hold is held by the analog path.
set_false_path -hold -from [get_ports offcomp]
# RST_N only clears registers and releases the reset synchroniser, so one cycle is enough.
set_max_delay -ignore_clock_latency 40.0 -from [get_ports rst_n]
# RST_N is asynchronous, so the clears keep no removal check against it.
set_false_path -hold -from [get_ports rst_n]

# Budget the outputs into the analog core
# START opens the ramp switch, so its delay also moves the timeout. Every output must settle within 5 ns of its clock's edge.
set_output_delay -clock clk -max 35.0 [get_ports {start busy done trim[*] off_trim[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {start busy done trim[*] off_trim[*]}]
set_output_delay -clock gate -max 115.0 [get_ports off_short]
set_output_delay -clock gate -min 0.0 [get_ports off_short]
