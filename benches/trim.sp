Tail current over the 64 trim codes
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

* Core with the switch open, RAMP and FB held at mid-ramp
vgate gate_source 0 {vdd}
xgate gate_source 0 0 vdd vdd gate sky130_fd_sc_hd__buf_2
vvref vrefsrc 0 {vref}
rvref vrefsrc vref 10k
vvth vthsrc 0 {vth}
rvth vthsrc vth 10k
xdut vdd 0 iref vref vth gate 0 0 t5 t4 t3 t2 t1 t0 out out comp flag timer_core
vout out 0 dc 0.2

* Next stages
xcomp_load 0 comp vdd 0 0 vdd vdd comp_sync sky130_fd_sc_hd__dfrtp_1
xflag_load flag 0 0 vdd vdd flag_out sky130_fd_sc_hd__buf_2

.control
* Keep the 64 currents in a plot of their own
op
set first = $curplot
setplot new
set store = $curplot
let vhigh = {$first}.v(vdd)
let current = vector(64)*0
let code = 0
while code < 64
  let rest = code
  let weight = 32
  let bit = 5
  while bit >= 0
    let level = 0
    if rest >= weight
      let level = vhigh
      let rest = rest - weight
    end
    alter vb$&bit dc = $&level
    let weight = weight/2
    let bit = bit - 1
  end
  op
  set last = $curplot
  setplot $store
  let current[code] = {$last}.i(vout)
  let code = code + 1
end

* List the currents in code order
let code = 0
while code < 64
  let current_ua = current[code]*1e6
  print current_ua
  let code = code + 1
end
.endc
.end
