* Off timer fixture
* references
* Each deck drives vdd from its own vsupply.
.include references.sp

* trim codes through kit buffers, the core's at the reset code
xbit5 vdd 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xbit4 0 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xbit3 0 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xbit2 0 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xbit1 0 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xbit0 0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
voff5 obit5 0 {vsup*(floor(off_code/32)-2*floor(off_code/64))}
voff4 obit4 0 {vsup*(floor(off_code/16)-2*floor(off_code/32))}
voff3 obit3 0 {vsup*(floor(off_code/8)-2*floor(off_code/16))}
voff2 obit2 0 {vsup*(floor(off_code/4)-2*floor(off_code/8))}
voff1 obit1 0 {vsup*(floor(off_code/2)-2*floor(off_code/4))}
voff0 obit0 0 {vsup*(floor(off_code)-2*floor(off_code/2))}
xobit5 obit5 0 0 vdd vdd ot5 sky130_fd_sc_hd__buf_1
xobit4 obit4 0 0 vdd vdd ot4 sky130_fd_sc_hd__buf_1
xobit3 obit3 0 0 vdd vdd ot3 sky130_fd_sc_hd__buf_1
xobit2 obit2 0 0 vdd vdd ot2 sky130_fd_sc_hd__buf_1
xobit1 obit1 0 0 vdd vdd ot1 sky130_fd_sc_hd__buf_1
xobit0 obit0 0 0 vdd vdd ot0 sky130_fd_sc_hd__buf_1

* START and BUSY of a calibration trial, 1 ns edges through kit buffers
* A trial (trial = 1) holds BUSY high and raises START at start_at. Otherwise both rest low.
vbusy busy_source 0 {vsup*trial}
xbusy busy_source 0 0 vdd vdd busy sky130_fd_sc_hd__buf_2
vstart start_source 0 pwl(0 0 {start_at} 0 {start_at+1n} {vsup*trial})
xstart start_source 0 0 vdd vdd start sky130_fd_sc_hd__buf_2

* GATE low, high from gate_rise to gate_fall, low for low_ns (in ns), then high, 1 ns edges through a kit buffer
vgate gate_source 0 pwl(0 0 {gate_rise} 0 {gate_rise+1n} {vsup} {gate_fall} {vsup} {gate_fall+1n} 0
+ {gate_fall+low_ns*1n} 0 {gate_fall+low_ns*1n+1n} {vsup})
xgate gate_source 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2

* core for the bias lines and the main ramp
* Each deck places the off timer, on vdd_off, which a 0 V meter feeds.
xcore vdd 0 iref vref vth gate start busy t5 t4 t3 t2 t1 t0 ramp ramp comp flag biasp biasc rail timer_core
vmeter vdd vdd_off 0

* next stages, OFFCOMP into its synchroniser flop and the OFF_SHORT flop that GATE clocks
xcomp_load 0 comp vdd 0 0 vdd vdd comp_sync sky130_fd_sc_hd__dfrtp_1
xflag_load flag 0 0 vdd vdd flag_out sky130_fd_sc_hd__buf_2
cflag_out flag_out 0 20f
xoff_sync 0 offcomp vdd 0 0 vdd vdd offcomp_sync sky130_fd_sc_hd__dfrtp_1
xoff_short gate offcomp vdd 0 0 vdd vdd off_short sky130_fd_sc_hd__dfrtp_1
