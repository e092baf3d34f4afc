Capacitor reset after a stuck pulse
.include ../circuits/timer_core.sp
.include timer_fixture.sp
.param vsup={vdd} code=63 gate_delay=50n gate_width=1u
vsupply vdd 0 {vsup}
.save v(gate) v(ramp)
.tran 1n 1.2u
.control
set wr_singlescale
set wr_vecnames
run
let gate = v(gate)
let ramp = v(ramp)
wrdata recovery.txt gate ramp
meas tran ramp_settled find v(ramp) at=1.04u
.endc
.end
