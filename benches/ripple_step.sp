Timeout under 100 mV supply steps through the ramp
.include ../circuits/timer_core.sp
.include timer_fixture.sp
.param vsup={vdd} code=0 gate_delay=50n gate_width=1u step_at=0 step=0

* supply straight from its source, stepped in 5 ns
vsupply vdd 0 pwl(0 {vsup} {gate_delay+step_at} {vsup} {gate_delay+step_at+5n} {vsup+step})

.save v(gate) v(comp) v(vdd) v(ramp) v(vth) v(biasp) v(biasc) v(rail) v(xdut.pbias)
+ v(xdut.ctail) v(xdut.tail)
.options trtol=1
.tran 1n 330n
.control
shell date +bench_clock_%s.%N
let code = 0
let weight = 32

* search at the corner's supply as the calibration logic does
while weight >= 1
  let trial = code + weight
  alterparam code = $&trial
  reset
  run
  let timeout = 280n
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
print code

* clean stuck pulse, and the comparator's delay from the threshold crossing
reset
run
let timeout = 280n
let delay = 280n
let half = v(vdd)[0] / 2
let threshold = v(vth)[0]
meas tran timeout trig v(gate) val=$&half rise=1 targ v(comp) val=$&half rise=1
meas tran delay trig v(ramp) val=$&threshold rise=1 targ v(comp) val=$&half rise=1
let clean_ns = timeout * 1e9
let clean_delay_ns = delay * 1e9
print clean_ns clean_delay_ns

* Step only where VDD stays inside 1.62 to 1.98 V
set tran_plot = $curplot
setplot const
let half = {$tran_plot}.v(vdd)[0] / 2
let threshold = {$tran_plot}.v(vth)[0]
let supply = half * 2
set directions = ( )
if supply > 1.7
  set directions = ( $directions -0.1 )
end
if supply < 1.9
  set directions = ( $directions 0.1 )
end

* one stuck pulse a step, into the ramp and around the decision
set wr_singlescale
set wr_vecnames
foreach direction $directions
  foreach moment 0 50 100 150 170 175 180 185 190 195 200
    alterparam step = $direction
    alterparam step_at = {$moment}n
    reset
    run
    let timeout = 280n
    let delay = 280n
    meas tran timeout trig v(gate) val=$&half rise=1 targ v(comp) val=$&half rise=1
    meas tran delay trig v(ramp) val=$&threshold rise=1 targ v(comp) val=$&half rise=1
    let stepped_ns = timeout * 1e9
    let stepped_delay_ns = delay * 1e9
    echo step of $direction V at $moment ns
    print stepped_ns stepped_delay_ns

    * bias lines during one step, for the design notes
    if $moment = 100
      let gate = v(gate)
      let comp = v(comp)
      let vdd = v(vdd)
      let biasp = v(biasp)
      let biasc = v(biasc)
      let rail = v(rail)
      let ctail = v(xdut.ctail)
      let pbias = v(xdut.pbias)
      let vth = v(vth)
      let tail = v(xdut.tail)
      wrdata ripple_nodes_{$direction}.txt gate comp vdd biasp biasc rail ctail pbias vth tail
    end
  end
end

* time of the whole bench, for the CI budget
shell date +bench_clock_%s.%N
.endc
.end
