Minimum off-time over supply at the off trim found at 1.8 V
.include ../circuits/timer_core.sp
.include ../circuits/off_timer.sp
.include off_fixture.sp
.param vsup=1.8 off_code=32 trial=1 start_at=20n gate_rise=10n gate_fall=60n low_ns=60
vsupply vdd 0 {vsup}
xoff vdd_off 0 biasp biasc rail vref vth gate start busy ot5 ot4 ot3 ot2 ot1 ot0 offramp offramp offcomp
+ off_timer

.save v(vdd) v(start) v(gate) v(offramp) v(offcomp) v(vth)
.tran 0.2n 125n
.control
let off_code = 0
let weight = 32
let sample_ns = 40
let shortest_ns = 20
let longest_ns = 60
let resolution_ns = 0.05

* search as the calibration logic does
* Each trial raises START with BUSY high and reads OFFCOMP 40 ns later, as the logic's first edge does.
while weight >= 1
  let trial_code = off_code + weight
  alterparam off_code = $&trial_code
  reset
  tran 0.2n 70n
  let half = v(vdd)[0] / 2
  meas tran started when v(start)=$&half rise=1
  let sample_at = started + sample_ns * 1n
  meas tran sampled find v(offcomp) at=$&sample_at
  set tran_plot = $curplot
  setplot const
  let fired = {$tran_plot}.sampled
  let level = {$tran_plot}.half
  if fired lt level
    let off_code = trial_code
  end
  let weight = floor(weight / 2)
end
alterparam off_code = $&off_code
alterparam trial = 0
print off_code

* shortest low interval that leaves OFFCOMP high at GATE's rise, at each supply
* GATE falls at the deck's gate_fall (60 ns), after 50 ns high. The longest interval runs first. Its GATE fall to OFFCOMP rise places the next two probes 0.08 ns either
* side of the threshold, and halving the bracket from there takes two more runs.
let gate_fall_ns = 60
let guess_ns = 0.08
let thresholds = vector(3)
let index = 0
let off_delay_ns = longest_ns
foreach supply 1.8 1.62 1.98
  alterparam vsup = $supply
  let low = shortest_ns
  let high = longest_ns
  let probe = longest_ns
  let threshold = longest_ns
  let searching = 1
  let runs = 0
  let reach = 0
  let skew = 0
  while searching
    alterparam low_ns = $&probe
    reset
    let stop_time = (gate_fall_ns + probe + 5) * 1n
    tran 0.2n $&stop_time
    let half = v(vdd)[0] / 2
    meas tran gate_fall when v(gate)=$&half fall=1
    meas tran gate_back when v(gate)=$&half rise=2
    meas tran sampled find v(offcomp) at=$&gate_back
    let interval_ns = (gate_back - gate_fall) * 1e9

    * OFFCOMP's rise after the longest interval, and the comparator's delay at 1.8 V
    if runs = 0
      let crossed = gate_fall
      let fired = gate_back
      meas tran fired when v(offcomp)=$&half rise=1 td=$&gate_fall
      if index = 0
        meas tran crossed when v(offramp)=v(vth) rise=1 td=$&gate_fall
      end
      set tran_plot = $curplot
      setplot const
      let reach = ({$tran_plot}.fired - {$tran_plot}.gate_fall) * 1e9
      let skew = {$tran_plot}.interval_ns - probe
      if index = 0
        let off_delay_ns = ({$tran_plot}.fired - {$tran_plot}.crossed) * 1e9
      end
      setplot $tran_plot
    end

    * keep the bracket, and pick the next probe
    set tran_plot = $curplot
    setplot const
    let passed = {$tran_plot}.sampled gt {$tran_plot}.half
    if passed
      let threshold = {$tran_plot}.interval_ns
      let high = probe
    else
      let low = probe
    end
    let guess = reach - skew + guess_ns
    if runs gt 0
      let guess = reach - skew - guess_ns
    end
    let probe = (low + high) / 2
    if runs lt 2
      if guess gt low
        if guess lt high
          let probe = guess
        end
      end
    end
    if high - low lt resolution_ns
      let searching = 0
    end
    if runs = 0
      if passed eq 0
        let searching = 0
      end
    end
    let runs = runs + 1
  end
  let thresholds[index] = threshold
  let index = index + 1
end

* threshold at 1.8 V and its range over supply
let off_ns = thresholds[0]
let off_1v62_ns = thresholds[1]
let off_1v98_ns = thresholds[2]
let off_min_ns = vecmin(thresholds)
let off_max_ns = vecmax(thresholds)
print off_ns off_1v62_ns off_1v98_ns off_min_ns off_max_ns off_delay_ns
.endc
.end
