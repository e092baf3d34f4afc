* Timer core
.include trim_mirror.sp
.include ramp_ota.sp
.include ramp_switch.sp
.include ramp_cap.sp
.include comparator.sp

.subckt timer_core VDD VSS IREF VREF VTH GATE START BUSY T5 T4 T3 T2 T1 T0 RAMP COMP FLAG

* tail current and biases
xmirror VDD VSS IREF T5 T4 T3 T2 T1 T0 TAIL BIASP BIASC trim_mirror

* follower slewing the capacitor
xota VSS VREF RAMP RAMP TAIL ramp_ota
xcap RAMP VSS ramp_cap
xswitch VDD VSS GATE START BUSY RAMP ramp_switch

* threshold crossing
xcomp VDD VSS RAMP VTH BUSY BIASP BIASC COMP FLAG comparator

* estimated wire loads
cwire_ramp RAMP VSS 50f
cwire_tail TAIL VSS 20f
cwire_biasp BIASP VSS 50f
cwire_biasc BIASC VSS 50f
.ends timer_core
