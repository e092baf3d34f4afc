Follower loop gain of the off ramp OTA at off trim codes 0 and 63
.include ../circuits/timer_core.sp
.include ../circuits/off_timer.sp
.include off_fixture.sp
.param vsup={vdd} off_code=0 trial=0 start_at=20n gate_rise=1u gate_fall=2u low_ns=10
vsupply vdd 0 {vsup}

* GATE rests low, so the off switch is open at the operating point
xoff vdd_off 0 biasp biasc rail vref vth gate start busy ot5 ot4 ot3 ot2 ot1 ot0 out fb offcomp off_timer

* Tian probe between OFFRAMP and OFFFB
* The 0 V source keeps the loop closed for the operating point.
vprobe out fb dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
* Keep the loop counters in a plot of their own
setplot new
set store = $curplot
set wr_singlescale
set wr_vecnames
let pass = 0
set loop_file = off_loop0.txt
while pass < 2

  * Set code 0, then code 63
  if pass = 1
    set loop_file = off_loop1.txt
    alterparam off_code = 63
    reset
  end

  * Inject voltage, then current
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 1k 10g
  set voltage_run = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1k 10g

  * Combine the two runs into the loop gain
  let iv1 = {$voltage_run}.i(vprobe)
  let iv2 = i(vprobe)
  let vx2 = v(out)
  let gain = (iv2 + iv1*vx2 - iv2*iv2)/(iv2*iv2 - iv1*vx2)
  let gain_db = db(gain)
  let phase = cph(gain)*180/pi
  let dc_gain_db = gain_db[0]
  print dc_gain_db
  wrdata $loop_file gain_db phase
  setplot $store
  let pass = pass + 1
end
.endc
.end
