Tail current over the 64 trim codes
.include ../circuits/timer_core.sp
.include open_core_fixture.sp

* Core with RAMP and FB held at mid-ramp
xdut vdd 0 iref vref vth gate 0 0 t5 t4 t3 t2 t1 t0 out out comp flag timer_core
vout out 0 dc 0.2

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
