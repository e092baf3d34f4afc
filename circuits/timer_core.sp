* Timer core
.include trim_mirror.sp
.include ramp_ota.sp
.include ramp_switch.sp
.include ramp_cap.sp
.include comparator.sp

.subckt timer_core VDD VSS IREF VREF VTH GATE START BUSY T5 T4 T3 T2 T1 T0 RAMP FB COMP FLAG

* tail currents and biases
xmirror VDD VSS IREF T5 T4 T3 T2 T1 T0 TAIL CTAIL CBIAS trim_mirror

* follower slewing the capacitor
* FB is the OTA's inverting input, joined to RAMP one level up, so that the loop can be broken outside the core.
xota VSS VREF FB RAMP TAIL ramp_ota
xcap RAMP VSS ramp_cap
xswitch VDD VSS GATE START BUSY RAMP ramp_switch

* threshold crossing
xcomp VDD VSS RAMP VTH BUSY CTAIL CBIAS COMP FLAG comparator
.ends timer_core
