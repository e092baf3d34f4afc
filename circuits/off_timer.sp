* Minimum off-time timer
.include off_mirror.sp
.include off_cap.sp

* ramp_ota, ramp_switch and comparator are timer_core's, and the including deck reads timer_core.sp first.
* A second include of their files here would make ngspice ignore the copies with a warning.
.subckt off_timer VDD VSS BIASP BIASC RAIL VREF VTH GATE START BUSY OT5 OT4 OT3 OT2 OT1 OT0 OFFRAMP OFFFB OFFCOMP

* tail currents on the core's bias lines
xmirror VDD VSS BIASP BIASC RAIL OT5 OT4 OT3 OT2 OT1 OT0 OTAIL OCTAIL OCBIAS off_mirror

* invert the gate, so the ramp runs while GATE is low
* Minimum devices, since the inverter drives only the switch's gate leg, about 3 fF.
XGN GATEB GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGP GATEB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* follower slewing the capacitor
* ramp_ota itself: at tt its pair's gates and junctions take about 90 fF of the ramp's 400 fF and the
* estimated well 25 fF, under half, so a smaller copy would gain little.
* OFFFB is the inverting input, joined to OFFRAMP one level up, so that the loop can be broken outside.
xota VSS VREF OFFFB OFFRAMP OTAIL ramp_ota
xcap OFFRAMP VSS off_cap
xswitch VDD VSS GATEB START BUSY OFFRAMP ramp_switch

* threshold crossing
xcomp VDD VSS OFFRAMP VTH BUSY OCTAIL OCBIAS OFFCOMP OFFFLAG OPBIAS comparator

* estimated wire loads
* BIASP, BIASC and RAIL come about 100 um from the core. BIASP runs over a VDD shield, so its wire counts to
* VDD and only a few fF to VSS, which keeps the ripple ratio of 300 to 1.
cwire_biasp BIASP VDD 10f
cwire_biasp_vss BIASP VSS 2f
cwire_biasc BIASC VSS 10f
cwire_rail RAIL VSS 10f
cwire_vref VREF VSS 10f
cwire_vth VTH VSS 10f
* OTAIL carries the pair's n-well, about as much as the core's TAIL shows to VSS in its extraction.
cwire_tail OTAIL VSS 25f
* OFFRAMP carries its wiring, the OFFFB loop through the parent and about 10 fF of MIM top-plate metal.
cwire_ramp OFFRAMP VSS 20f
cwire_ctail OCTAIL VSS 3f
cwire_cbias OCBIAS VSS 3f
cwire_comp OFFCOMP VSS 5f
.ends off_timer
