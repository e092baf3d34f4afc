Ramp linearity at the ends of the trim range
.include ../circuits/timer_core.sp
.include timer_fixture.sp
.param vsup={vdd} code=0 gate_delay=50n gate_width=1u
vsupply vdd 0 {vsup}
.save v(gate) v(ramp)
.tran 1n 400n
.control
set wr_singlescale
set wr_vecnames
foreach code 0 63
  alterparam code = $code
  reset
  run
  let gate = v(gate)
  let ramp = v(ramp)
  wrdata ramp{$code}.txt gate ramp
end
.endc
.end
