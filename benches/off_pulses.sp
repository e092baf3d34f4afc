Watchdog after calibration: low intervals of 36 and 44 ns
.include ../circuits/ontime_watchdog.sp
.include watchdog_fixture.sp
.param reset_at=90n clock_at=20n
vsupply vdd 0 {vdd}

* GATE low across CAL_DONE, which rises near 2.101 us at every corner, and rising 20 ns after it
* 100 ns pulses then follow, after low intervals of 36, 44, 36, 44, 36 and 44 ns at their 50 % points
vgate gate_source 0 pwl(0 0 2121.5n 0 2122.5n {vdd} 2221.5n {vdd} 2222.5n 0 2257.5n 0 2258.5n {vdd}
+ 2357.5n {vdd} 2358.5n 0 2401.5n 0 2402.5n {vdd} 2501.5n {vdd} 2502.5n 0 2537.5n 0 2538.5n {vdd}
+ 2637.5n {vdd} 2638.5n 0 2681.5n 0 2682.5n {vdd} 2781.5n {vdd} 2782.5n 0 2817.5n 0 2818.5n {vdd}
+ 2917.5n {vdd} 2918.5n 0 2961.5n 0 2962.5n {vdd} 3061.5n {vdd} 3062.5n 0)

.options klu trtol=1
.save v(gate) v(off_short) v(cal_done)
.tran 4n 3.1u
.control
set wr_singlescale
set wr_vecnames
run
let gate = v(gate)
let off_short = v(off_short)
let cal_done = v(cal_done)
wrdata off_pulses.txt gate off_short cal_done
.endc
.end
