* Off ramp capacitor
.subckt off_cap OFFRAMP VSS
* Four 53 fF units in a 2 x 2 block, top plates on OFFRAMP, 2 fF/um2 of (W + 0.15)(L + 0.15)
* The OTA's tail, the comparator, the switch and the estimated wiring add about 185 fF at tt, so the ramp
* carries about 400 fF. At code 32 it then crosses VTH 33 ns after START and leaves the comparator its 7 ns.
XC1 OFFRAMP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC2 OFFRAMP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3 OFFRAMP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC4 OFFRAMP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends off_cap
