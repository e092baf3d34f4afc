* Timer core
.include trim_mirror.sp
.include ramp_ota.sp
.include ramp_switch.sp
.include ramp_cap.sp
.include comparator.sp

.subckt timer_core VDD VSS IREF VREF VTH GATE START BUSY T5 T4 T3 T2 T1 T0 RAMP FB COMP FLAG BIASP BIASC RAIL

* tail currents and biases
xmirror VDD VSS IREF T5 T4 T3 T2 T1 T0 TAIL CTAIL CBIAS BIASP BIASC RAIL trim_mirror

* bias lines held to VDD through a supply step
* A source unit's current follows its source-gate voltage at about 1 % a millivolt, so BIASP must follow a
* 100 mV step in 5 ns to well under a millivolt, which takes 300 times more capacitance to VDD than to VSS.
* The sink's cascode leaves about 2 fF of drain and overlap to VSS, against about 3.4 pF of the array's own
* unit gates. Four lvt gates of 100 um2 (about 3.2 pF) raise what the drawn wiring may add to VSS to about
* 20 fF, and cost about 0.6 us of the 5 uA sink's slew after power-up.
XCBP VDD BIASP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 mult=4
* The cascode gates and the steering rail move only the units' drains, and lags of 24 and 7.5 mV in a 100 mV
* step moved the timeout by under 0.1 % each. One unit each keeps them within a few millivolts and lets
* them settle in about 1 us after power-up. BIASC's unit also holds the BIASP sink's cascode bias steady.
XCBC VDD BIASC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCRL VDD RAIL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
xcomp VDD VSS RAMP VTH BUSY CTAIL CBIAS COMP FLAG PBIAS comparator
.ends timer_core
