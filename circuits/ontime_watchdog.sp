* On-time watchdog
.include timer_core.sp
.include off_timer.sp
.include ../build/logic/calibration.sp

.subckt ontime_watchdog VDD VSS GATE FLAG VREF VTH IREF CLK RST_N CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ OFF_SHORT OFF_TRIM5 OFF_TRIM4 OFF_TRIM3 OFF_TRIM2 OFF_TRIM1 OFF_TRIM0
xcore VDD VSS IREF VREF VTH GATE START BUSY T5 T4 T3 T2 T1 T0 RAMP RAMP COMP FLAG_CORE BIASP BIASC RAIL timer_core

* minimum off-time ramp on the core's bias lines
* OFFFB is joined to OFFRAMP here, as FB is to RAMP, so that the loop can be broken outside off_timer.
xoff VDD VSS BIASP BIASC RAIL VREF VTH GATE START BUSY OT5 OT4 OT3 OT2 OT1 OT0 OFFRAMP OFFRAMP OFFCOMP off_timer

* calibration logic, synthesised to kit cells
xlogic BUSY CLK COMP DONE GATE SHORT_CORE OT0 OT1 OT2 OT3 OT4 OT5 OFFCOMP RST_N START T0 T1 T2 T3 T4 T5 VDD VSS
+ calibration

* output buffers
xbuf_flag FLAG_CORE VSS VSS VDD VDD FLAG sky130_fd_sc_hd__buf_2
xbuf_done DONE VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
xbuf_trim5 T5 VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_2
xbuf_trim4 T4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
xbuf_trim3 T3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xbuf_trim2 T2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xbuf_trim1 T1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xbuf_trim0 T0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
xbuf_short SHORT_CORE VSS VSS VDD VDD OFF_SHORT sky130_fd_sc_hd__buf_2
xbuf_off_trim5 OT5 VSS VSS VDD VDD OFF_TRIM5 sky130_fd_sc_hd__buf_2
xbuf_off_trim4 OT4 VSS VSS VDD VDD OFF_TRIM4 sky130_fd_sc_hd__buf_2
xbuf_off_trim3 OT3 VSS VSS VDD VDD OFF_TRIM3 sky130_fd_sc_hd__buf_2
xbuf_off_trim2 OT2 VSS VSS VDD VDD OFF_TRIM2 sky130_fd_sc_hd__buf_2
xbuf_off_trim1 OT1 VSS VSS VDD VDD OFF_TRIM1 sky130_fd_sc_hd__buf_2
xbuf_off_trim0 OT0 VSS VSS VDD VDD OFF_TRIM0 sky130_fd_sc_hd__buf_2

* estimated wire loads
cwire_start START VSS 5f
cwire_busy BUSY VSS 5f
cwire_comp COMP VSS 5f
cwire_offcomp OFFCOMP VSS 5f
.ends ontime_watchdog
