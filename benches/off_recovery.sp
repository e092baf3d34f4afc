Off ramp reset after a long low interval of GATE
.include ../circuits/timer_core.sp
.include ../circuits/off_timer.sp
.include off_fixture.sp
.param vsup={vdd} off_code=63 trial=0 start_at=20n gate_rise=10n gate_fall=110n low_ns=500
vsupply vdd 0 {vsup}
xoff vdd_off 0 biasp biasc rail vref vth gate start busy ot5 ot4 ot3 ot2 ot1 ot0 offramp offramp offcomp
+ off_timer

.save v(gate) v(offramp) i(vmeter)
.tran 0.1n 700n
.control
set wr_singlescale
set wr_vecnames
run
let gate = v(gate)
let offramp = v(offramp)
wrdata off_recovery.txt gate offramp

* off timer's supply current, ramp held and ramp settled at VREF
meas tran held_current avg i(vmeter) from=70n to=110n
meas tran settled_current avg i(vmeter) from=500n to=600n
let off_supply_gate_high_ua = held_current * 1e6
let off_supply_gate_low_ua = settled_current * 1e6
print off_supply_gate_high_ua off_supply_gate_low_ua
.endc
.end
