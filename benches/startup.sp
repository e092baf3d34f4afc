Bias lines after a fast supply ramp, logic in reset
.include ../circuits/timer_core.sp

* supply ramped from 0 in 0.2 us
vsupply vdd 0 pwl(0 0 0.2u {vdd})

* references
.include references.sp

* logic outputs as during reset: code 32, START low, BUSY high, through kit buffers on the ramping supply
xbit5 vdd 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xbit4 0 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xbit3 0 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xbit2 0 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xbit1 0 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xbit0 0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1
xstart 0 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
xbusy vdd 0 0 vdd vdd busy sky130_fd_sc_hd__buf_2

* gate held low
xgate 0 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2

xdut vdd 0 iref vref vth gate start busy t5 t4 t3 t2 t1 t0 ramp ramp comp flag biasp biasc rail timer_core

* next stages
xcomp_load 0 comp vdd 0 0 vdd vdd comp_sync sky130_fd_sc_hd__dfrtp_1
xflag_load flag 0 0 vdd vdd flag_out sky130_fd_sc_hd__buf_2
cflag_out flag_out 0 20f

* The window runs 20 us past the ramp, so that the last 5 us show whether each line has stopped moving.
* BIASP, BIASC and RAIL are ports of timer_core and PBIAS a port of its comparator, so the probes read
* the same in the schematic and the extraction.
.save v(vdd) v(biasp) v(biasc) v(rail) v(xdut.pbias)
.tran 10n 20.2u
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let biasp = v(biasp)
let biasc = v(biasc)
let rail = v(rail)
let pbias = v(xdut.pbias)
wrdata startup.txt vdd biasp biasc rail pbias
.endc
.end
