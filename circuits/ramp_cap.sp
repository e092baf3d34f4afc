* Ramp capacitor
.subckt ramp_cap RAMP VSS
* four 1.25 pF MIM units in a 2 x 2 block, 2 fF/um2 of (W + 0.15)(L + 0.15)
XC1 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC2 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC3 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
XC4 RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
.ends ramp_cap
