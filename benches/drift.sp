Timeout drift over temperature at the trim found at 27 C
.include ../circuits/timer_core.sp
.include timer_fixture.sp
.param vsup={vdd} code=0 gate_delay=50n gate_width=1u
vsupply vdd 0 {vsup}
.save v(gate) v(comp) v(vdd)
.tran 1n 500n
.control
let code = 0
let weight = 32

* search at 27 C as the calibration logic does
while weight >= 1
  let trial = code + weight
  alterparam code = $&trial
  reset
  option temp=27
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
let code_27c = code
print code_27c

* time out at the three temperatures
foreach temperature 27 -20 85
  reset
  option temp=$temperature
  run
  let timeout = 500n
  let half = v(vdd)[0] / 2
  meas tran timeout trig v(gate) val=$&half rise=1 targ v(comp) val=$&half rise=1
  let timeout_ns = timeout * 1e9
  print timeout_ns
end
.endc
.end
