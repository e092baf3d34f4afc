Supply current once locked
.include ../circuits/ontime_watchdog.sp
.include watchdog_fixture.sp
.param reset_at=90n clock_at=20n
vsupply vdd 0 {vdd}
vgate gate_source 0 0

.options klu trtol=1
.save i(vsupply) v(cal_done)
.tran 4n 3.5u
.control
run
meas tran done_level find v(cal_done) at=2.5u
print done_level
meas tran supply_current avg i(vsupply) from=2.5u to=3.5u
let supply_ua = -supply_current * 1e6
print supply_ua
.endc
.end
