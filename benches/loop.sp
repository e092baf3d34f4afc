Follower loop gain of the ramp OTA at trim codes 0 and 63
.include ../circuits/timer_core.sp
vdd vdd 0 {vdd}

* Reference current with the source's own impedance
iiref 0 iref {iref}
rirefs iref 0 10meg
cirefs iref 0 1p

* Trim bits through kit buffers
vb5 in5 0 dc 0
vb4 in4 0 dc 0
vb3 in3 0 dc 0
vb2 in2 0 dc 0
vb1 in1 0 dc 0
vb0 in0 0 dc 0
xbuf5 in5 0 0 vdd vdd t5 sky130_fd_sc_hd__buf_1
xbuf4 in4 0 0 vdd vdd t4 sky130_fd_sc_hd__buf_1
xbuf3 in3 0 0 vdd vdd t3 sky130_fd_sc_hd__buf_1
xbuf2 in2 0 0 vdd vdd t2 sky130_fd_sc_hd__buf_1
xbuf1 in1 0 0 vdd vdd t1 sky130_fd_sc_hd__buf_1
xbuf0 in0 0 0 vdd vdd t0 sky130_fd_sc_hd__buf_1

* Core with the switch open
vgate gate_source 0 {vdd}
xgate gate_source 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 10k
vvth vthsrc 0 {vth}
rvth vthsrc vth 10k
xdut vdd 0 iref vref vth gate 0 0 t5 t4 t3 t2 t1 t0 out inn comp flag timer_core

* Next stages
xcomp_load 0 comp vdd 0 0 vdd vdd comp_sync sky130_fd_sc_hd__dfrtp_1
xflag_load flag 0 0 vdd vdd flag_out sky130_fd_sc_hd__buf_2

* Tian probe between RAMP and FB
* The 0 V source keeps the loop closed for the operating point.
vprobe out inn dc 0 ac 0
iprobe 0 out dc 0 ac 0

.control
* Keep the loop counters in a plot of their own
op
set first = $curplot
setplot new
set store = $curplot
let vhigh = {$first}.v(vdd)
set wr_singlescale
set wr_vecnames
let pass = 0
set loop_file = loop0.txt
while pass < 2

  * Set code 0, then code 63
  if pass = 1
    set loop_file = loop1.txt
    alter vb5 dc = $&vhigh
    alter vb4 dc = $&vhigh
    alter vb3 dc = $&vhigh
    alter vb2 dc = $&vhigh
    alter vb1 dc = $&vhigh
    alter vb0 dc = $&vhigh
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
