Tail current over the 64 trim codes
.include ../circuits/timer_core.sp
.include open_core_fixture.sp

* Core with RAMP and FB held at mid-ramp
xdut vdd 0 iref vref vth gate 0 0 t5 t4 t3 t2 t1 t0 out out comp flag biasp biasc rail timer_core
vout out 0 dc 0.2

.control
* Sweep the 64 codes in DC
dc vcode 0 63 1
let current = i(vout)

* List the currents in code order
let code = 0
while code < 64
  let current_ua = current[code]*1e6
  print current_ua
  let code = code + 1
end
.endc
.end
