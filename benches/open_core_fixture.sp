* Open core fixture
* supply and references
vdd vdd 0 {vdd}
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 10k
vvth vthsrc 0 {vth}
rvth vthsrc vth 10k

* Reference current with the source's own impedance
iiref 0 iref {iref}
rirefs iref 0 10meg
cirefs iref 0 1p

* Trim bits through kit buffers
vb5 in5 0 dc 0
vb4 in4 0 dc 0
vb3 in3 0 dc 0
vb2 in2 0 dc 0
vb1 in1 0 dc 0
vb0 in0 0 dc 0
xbuf5 in5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xbuf4 in4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xbuf3 in3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xbuf2 in2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xbuf1 in1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xbuf0 in0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1

* GATE held high, so the switch stays open
vgate gate_source 0 {vdd}
xgate gate_source 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2

* next stages
xcomp_load 0 comp vdd 0 0 vdd vdd comp_sync sky130_fd_sc_hd__dfrtp_1
xflag_load flag 0 0 vdd vdd flag_out sky130_fd_sc_hd__buf_2
