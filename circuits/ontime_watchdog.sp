* On-time watchdog
.include timer_core.sp
.include ../build/logic/calibration.sp

.subckt ontime_watchdog VDD VSS GATE FLAG VREF VTH IREF CLK RST_N CAL_DONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xcore VDD VSS IREF VREF VTH GATE START BUSY T5 T4 T3 T2 T1 T0 RAMP RAMP COMP FLAG_CORE BIASP BIASC RAIL timer_core

* calibration logic, synthesised to kit cells
xlogic BUSY CLK COMP DONE RST_N START T0 T1 T2 T3 T4 T5 VDD VSS calibration

* output buffers
xbuf_flag FLAG_CORE VSS VSS VDD VDD FLAG sky130_fd_sc_hd__buf_2
xbuf_done DONE VSS VSS VDD VDD CAL_DONE sky130_fd_sc_hd__buf_2
xbuf_trim5 T5 VSS VSS VDD VDD TRIM5 sky130_fd_sc_hd__buf_2
xbuf_trim4 T4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
xbuf_trim3 T3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xbuf_trim2 T2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xbuf_trim1 T1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xbuf_trim0 T0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2

* estimated wire loads
cwire_start START VSS 5f
cwire_busy BUSY VSS 5f
cwire_comp COMP VSS 5f
.ends ontime_watchdog
