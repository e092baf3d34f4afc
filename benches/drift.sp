Timeout drift over temperature at the trim found at 27 C
.include ../circuits/timer_core.sp
.include timer_fixture.sp
.param vsup={vdd} code=0 gate_delay=50n gate_width=1u
.save v(gate) v(comp) v(vdd)
.tran 1n 500n
.control
let code = 0
let weight = 32
let timeout = 0

* search at 27 C as the calibration logic does
option temp=27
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
let code_27c = code
print code_27c

* time out at the three temperatures
let timeouts = vector(3)
let index = 0
foreach temperature 27 -20 85
  option temp=$temperature
  reset
  run
  let timeout = 500n
  let half = v(vdd)[0] / 2
  meas tran timeout trig v(gate) val=$&half rise=1 targ v(comp) val=$&half rise=1
  let timeouts[index] = timeout * 1e9
  let index = index + 1
end
let timeout_27c_ns = timeouts[0]
let timeout_cold_ns = timeouts[1]
let timeout_hot_ns = timeouts[2]
print timeout_27c_ns timeout_cold_ns timeout_hot_ns
.endc
.end
