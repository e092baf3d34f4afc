Follower loop gain of the ramp OTA at trim codes 0 and 63
.include ../circuits/timer_core.sp
.include open_core_fixture.sp
xdut vdd 0 iref vref vth gate 0 0 t5 t4 t3 t2 t1 t0 out inn comp flag biasp biasc rail timer_core

* Tian probe between RAMP and FB
* The 0 V source keeps the loop closed for the operating point.
vprobe out inn dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
* Keep the loop counters in a plot of their own
setplot new
set store = $curplot
set wr_singlescale
set wr_vecnames
let pass = 0
set loop_file = loop0.txt
while pass < 2

  * Set code 0, then code 63
  if pass = 1
    set loop_file = loop1.txt
    alter vcode dc = 63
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
