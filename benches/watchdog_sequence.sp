* Watchdog sequence: reset, calibration, a short pulse and two stuck pulses
* a 150 ns pulse, then 1 us stuck, 20 ns low and stuck again
vgate gate_source 0 pwl(0 0 2.4u 0 2.401u {vdd} 2.55u {vdd} 2.551u 0
+ 2.8u 0 2.801u {vdd} 3.8u {vdd} 3.801u 0 3.82u 0 3.821u {vdd} 4.22u {vdd} 4.221u 0)

.options klu trtol=1
* The cascode bias is a port of timer_core, so its probe is the same in the schematic and the extraction.
.save v(gate) v(flag) v(xdut.ramp) v(xdut.comp) v(xdut.start) v(xdut.biasc) v(rst_n) v(cal_done) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.tran 4n 4.3u
.control
set wr_singlescale
set wr_vecnames
run
let gate = v(gate)
let flag = v(flag)
let ramp = v(xdut.ramp)
let comp = v(xdut.comp)
let start = v(xdut.start)
let biasc = v(xdut.biasc)
let rst_n = v(rst_n)
let cal_done = v(cal_done)
let trim5 = v(trim5)
let trim4 = v(trim4)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
wrdata watchdog.txt gate flag ramp comp start biasc rst_n cal_done trim0 trim1 trim2 trim3 trim4 trim5
.endc
