* Watchdog fixture
* supply and references
* Each deck drives vdd from its own vsupply. The bench's own drivers and loads run from a supply of their
* own, so vsupply carries the watchdog alone.
vbench bench 0 {vdd}
.include references.sp

* clock, reset and gate with 1 ns edges through kit buffers
vclk clk_source 0 pulse(0 {vdd} {clock_at} 1n 1n {0.5/fclk-1n} {1/fclk})
xclk clk_source 0 0 bench bench clk sky130_fd_sc_hd__clkbuf_2
vreset reset_source 0 pwl(0 0 {reset_at} 0 {reset_at+1n} {vdd})
xreset reset_source 0 0 bench bench rst_n sky130_fd_sc_hd__buf_2
xgate gate_source 0 0 bench bench gate sky130_fd_sc_hd__buf_2

xdut vdd 0 gate flag vref vth iref clk rst_n cal_done trim5 trim4 trim3 trim2 trim1 trim0
+ off_short off_trim5 off_trim4 off_trim3 off_trim2 off_trim1 off_trim0 ontime_watchdog

* output loads
xflag_load flag 0 0 bench bench flag_load sky130_fd_sc_hd__inv_1
xdone_load cal_done 0 0 bench bench done_load sky130_fd_sc_hd__inv_1
xtrim5_load trim5 0 0 bench bench trim5_load sky130_fd_sc_hd__inv_1
xtrim4_load trim4 0 0 bench bench trim4_load sky130_fd_sc_hd__inv_1
xtrim3_load trim3 0 0 bench bench trim3_load sky130_fd_sc_hd__inv_1
xtrim2_load trim2 0 0 bench bench trim2_load sky130_fd_sc_hd__inv_1
xtrim1_load trim1 0 0 bench bench trim1_load sky130_fd_sc_hd__inv_1
xtrim0_load trim0 0 0 bench bench trim0_load sky130_fd_sc_hd__inv_1
xoff_short_load off_short 0 0 bench bench off_short_load sky130_fd_sc_hd__inv_1
xoff_trim5_load off_trim5 0 0 bench bench off_trim5_load sky130_fd_sc_hd__inv_1
xoff_trim4_load off_trim4 0 0 bench bench off_trim4_load sky130_fd_sc_hd__inv_1
xoff_trim3_load off_trim3 0 0 bench bench off_trim3_load sky130_fd_sc_hd__inv_1
xoff_trim2_load off_trim2 0 0 bench bench off_trim2_load sky130_fd_sc_hd__inv_1
xoff_trim1_load off_trim1 0 0 bench bench off_trim1_load sky130_fd_sc_hd__inv_1
xoff_trim0_load off_trim0 0 0 bench bench off_trim0_load sky130_fd_sc_hd__inv_1
cflag flag 0 20f
cdone cal_done 0 20f
ctrim5 trim5 0 20f
ctrim4 trim4 0 20f
ctrim3 trim3 0 20f
ctrim2 trim2 0 20f
ctrim1 trim1 0 20f
ctrim0 trim0 0 20f
coff_short off_short 0 20f
coff_trim5 off_trim5 0 20f
coff_trim4 off_trim4 0 20f
coff_trim3 off_trim3 0 20f
coff_trim2 off_trim2 0 20f
coff_trim1 off_trim1 0 20f
coff_trim0 off_trim0 0 20f
