Watchdog from power-up: supply ramp, reset release, calibration and a stuck gate
.include ../circuits/ontime_watchdog.sp

* RST_N is released t_START after VDD crosses 1.62 V on a 0.2 us ramp from 0.
* The clock starts 190 ns before the release, at the same phase as the watchdog bench's,
* because the extracted watchdog runs many times faster while the clock is still.
.param ramp=0.2u t_start=5u
.param reset_at={ramp*1.62/vdd+t_start} clock_at={reset_at-190n}
.include watchdog_fixture.sp
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* stuck gate 60 cycles after the release, past a 51-cycle lock
vgate gate_source 0 pwl(0 0 {reset_at+2.4u} 0 {reset_at+2.401u} {vdd})

.options klu trtol=1
.save v(vdd) v(gate) v(flag) v(rst_n) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.tran 4n 8.1u
.control
set wr_singlescale
set wr_vecnames
run
let vdd = v(vdd)
let gate = v(gate)
let flag = v(flag)
let rst_n = v(rst_n)
let cal_done = v(cal_done)
let trim5 = v(trim5)
let trim4 = v(trim4)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
wrdata powerup.txt vdd gate flag rst_n cal_done trim0 trim1 trim2 trim3 trim4 trim5
.endc
.end
