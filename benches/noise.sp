Noise of the ramp current and the comparator at the threshold crossing
.include ../circuits/timer_core.sp
.include open_core_fixture.sp

* Core with RAMP and FB held by a source, which senses the ramp current
xdut vdd 0 iref vref vth gate 0 0 t5 t4 t3 t2 t1 t0 out out comp flag biasp biasc rail timer_core
vhold held 0 dc 0.4 ac 1
vsense held out dc 0
hsense sense 0 vsense 1

.control
* Run at the reset code 32
alter vcode dc = 32

* Find the comparator's trip point, coarse then fine
dc vhold 0.36 0.44 2m
let half = v(vdd)[0] / 2
meas dc trip_coarse when v(comp)=$&half cross=1
let low = trip_coarse - 2m
let high = trip_coarse + 2m
dc vhold $&low $&high 20u
let half = v(vdd)[0] / 2
meas dc trip_v when v(comp)=$&half cross=1
print trip_v
alter vhold dc = $&trip_v

* Ramp current and the gain to the comparator's gain node
op
let ramp_ua = -i(vsense) * 1e6
print ramp_ua
ac dec 20 1k 10g
let comparator_gain = mag(v(xdut.xcomp_gain))[0]
print comparator_gain

* Noise at the comparator's gain node
noise v(xdut.xcomp_gain) vhold dec 20 1k 10g
let comparator_out_uv = onoise_total * 1e6
print comparator_out_uv

* Spectrum of the ramp current, in A per root hertz
set wr_singlescale
set wr_vecnames
* The spectrum is in the plot before the totals.
noise v(sense) vhold dec 20 1k 10g
setplot previous
let current_noise = onoise_spectrum
wrdata noise.txt current_noise
.endc
.end
