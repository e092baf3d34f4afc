Timeout over supply at the trim found at 1.8 V
.include ../circuits/timer_core.sp
.include timer_fixture.sp
.param vsup=1.8 code=0 gate_delay=50n gate_width=1u
.save v(gate) v(comp) v(vdd)
.tran 1n 500n
.control
let code = 0
let weight = 32
let timeout = 0

* search as the calibration logic does
while weight >= 1
  let trial = code + weight
  alterparam code = $&trial
  reset
  run
  let timeout = 500n
  let half = v(vdd)[0] / 2
  meas tran timeout trig v(gate) val=$&half rise=1 targ v(comp) val=$&half rise=1
  if timeout >= 200n
    let code = trial
  end
  let weight = floor(weight / 2)
end
alterparam code = $&code
let code_1v8 = code
print code_1v8

* time out at the three supplies
let timeouts = vector(3)
let index = 0
foreach supply 1.8 1.62 1.98
  alterparam vsup = $supply
  reset
  run
  let timeout = 500n
  let half = v(vdd)[0] / 2
  meas tran timeout trig v(gate) val=$&half rise=1 targ v(comp) val=$&half rise=1
  let timeouts[index] = timeout * 1e9
  let index = index + 1
end
let timeout_1v8_ns = timeouts[0]
let timeout_1v62_ns = timeouts[1]
let timeout_1v98_ns = timeouts[2]
print timeout_1v8_ns timeout_1v62_ns timeout_1v98_ns
.endc
.end
