* Timer core
.include trim_mirror.sp
.include ramp_ota.sp
.include ramp_switch.sp
.include ramp_cap.sp
.include comparator.sp

.subckt timer_core VDD VSS IREF VREF VTH GATE START BUSY T5 T4 T3 T2 T1 T0 RAMP FB COMP FLAG

* tail currents and biases
xmirror VDD VSS IREF T5 T4 T3 T2 T1 T0 TAIL CTAIL CBIAS BIASP BIASC RAIL trim_mirror

* bias lines held to VDD through a supply step
* A source unit's current follows its source-gate voltage at about 1 % a millivolt, so BIASP must follow a
* 100 mV step in 5 ns to well under a millivolt, with 300 times more capacitance to VDD than to VSS.
* The sink's narrow cascode and an n-well under BIASP's wiring leave it about 5.5 fF to VSS in the extraction,
* beside the array's own gates (about 6 pF) and five lvt gates of 100 um2 (about 4 pF) to VDD.
XCBP VDD BIASP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=5 mult=5
* The cascode gates and the steering rail move only the units' drains, so a lag of 3 % of the step is enough.
XCBC VDD BIASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3 mult=3
XCRL VDD RAIL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4

* references held to VSS
* They arrive through 10 kOhm, and a cut-off input device couples about 15 fF of VDD into each.
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTH1 VTH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCTH2 VTH VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* follower slewing the capacitor
* FB is the OTA's inverting input, joined to RAMP one level up, so that the loop can be broken outside the core.
xota VSS VREF FB RAMP TAIL ramp_ota
xcap RAMP VSS ramp_cap
xswitch VDD VSS GATE START BUSY RAMP ramp_switch

* threshold crossing
xcomp VDD VSS RAMP VTH BUSY CTAIL CBIAS COMP FLAG comparator
.ends timer_core
