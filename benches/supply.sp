Timeout over supply at the trim found at 1.8 V
.include ../circuits/timer_core.sp
.include timer_fixture.sp
.param vsup=1.8 code=0 gate_delay=50n gate_width=1u
vsupply vdd 0 {vsup}
.save v(gate) v(comp) v(vdd)
.tran 1n 500n
.control
let code = 0
let weight = 32

* search as the calibration logic does
while weight >= 1
  let trial = code + weight
  alterparam code = $&trial
  reset
  run
  let timeout = 500n
  let half = v(vdd)[0] / 2
  meas tran timeout trig v(gate) val=$&half rise=1 targ v(comp) val=$&half rise=1
  set tran_plot = $curplot
  setplot const
  let trial_timeout = {$tran_plot}.timeout
  if trial_timeout >= 200n
    let code = trial
  end
  let weight = floor(weight / 2)
end
alterparam code = $&code
let code_1v8 = code
print code_1v8

* time out at the three supplies
foreach supply 1.8 1.62 1.98
  alterparam vsup = $supply
  reset
  run
  let timeout = 500n
  let half = v(vdd)[0] / 2
  meas tran timeout trig v(gate) val=$&half rise=1 targ v(comp) val=$&half rise=1
  let timeout_ns = timeout * 1e9
  print timeout_ns
end
.endc
.end
