Watchdog after calibration: short pulse and two stuck pulses
.include ../circuits/ontime_watchdog.sp
.include watchdog_fixture.sp
.param reset_at=90n clock_at=20n
vsupply vdd 0 {vdd}
.include watchdog_sequence.sp
.end
