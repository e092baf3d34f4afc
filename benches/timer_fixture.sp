* Timer core fixture
* references
* Each deck drives vdd from its own vsupply.
.include references.sp

* trim code through kit buffers
vbit5 bit5 0 {vsup*(floor(code/32)-2*floor(code/64))}
vbit4 bit4 0 {vsup*(floor(code/16)-2*floor(code/32))}
vbit3 bit3 0 {vsup*(floor(code/8)-2*floor(code/16))}
vbit2 bit2 0 {vsup*(floor(code/4)-2*floor(code/8))}
vbit1 bit1 0 {vsup*(floor(code/2)-2*floor(code/4))}
vbit0 bit0 0 {vsup*(floor(code)-2*floor(code/2))}
xbit5 bit5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xbit4 bit4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xbit3 bit3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xbit2 bit2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xbit1 bit1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xbit0 bit0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1

* gate pulse with 1 ns edges through a kit buffer
vgate gate_source 0 pulse(0 {vsup} {gate_delay} 1n 1n {gate_width} 10u)
xgate gate_source 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2

* calibration idle, so START and BUSY rest low
xdut vdd 0 iref vref vth gate 0 0 t5 t4 t3 t2 t1 t0 ramp ramp comp flag biasp biasc rail timer_core

* next stages
xcomp_load 0 comp vdd 0 0 vdd vdd comp_sync sky130_fd_sc_hd__dfrtp_1
xflag_load flag 0 0 vdd vdd flag_out sky130_fd_sc_hd__buf_2
cflag_out flag_out 0 20f
