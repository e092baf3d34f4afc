* Open core fixture
* supply and references
vdd vdd 0 {vdd}
.include references.sp

* Trim code from one source, split into bits for the kit buffers
* The trim bench sweeps vcode in DC, so that each code starts from the last one's solution.
* Each bit adds half a code before floor(), so a sweep value a rounding error below an integer
* still gives that integer's bits.
vcode code 0 dc 0
bb5 in5 0 v = {vdd}*(floor(v(code)/32+0.015625) - 2*floor(v(code)/64+0.0078125))
bb4 in4 0 v = {vdd}*(floor(v(code)/16+0.03125) - 2*floor(v(code)/32+0.015625))
bb3 in3 0 v = {vdd}*(floor(v(code)/8+0.0625) - 2*floor(v(code)/16+0.03125))
bb2 in2 0 v = {vdd}*(floor(v(code)/4+0.125) - 2*floor(v(code)/8+0.0625))
bb1 in1 0 v = {vdd}*(floor(v(code)/2+0.25) - 2*floor(v(code)/4+0.125))
bb0 in0 0 v = {vdd}*(floor(v(code)/1+0.5) - 2*floor(v(code)/2+0.25))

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
