Timeout at the reset trim code
.include ../circuits/timer_core.sp
.include timer_fixture.sp
.param vsup={vdd} code=32 gate_delay=50n gate_width=1u
vsupply vdd 0 {vsup}
.save v(gate) v(comp)
.tran 1n 500n
.control
set wr_singlescale
set wr_vecnames
run
let gate = v(gate)
let comp = v(comp)
wrdata untrimmed.txt gate comp
.endc
.end
