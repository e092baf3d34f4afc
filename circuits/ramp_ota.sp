* Ramp follower OTA
.subckt ramp_ota VSS INP INN OUT TAIL

* Input pair, W/L = 40 in weak inversion
* The wells sit on TAIL, so the pair shows no body effect while TAIL follows the ramp.
* L = 1 keeps Vsg near 0.3 V at ff_hot, where the INN device runs at Vsd = Vsg; at L = 0.35 it left saturation and the loop gain fell below unity.
* Two fingers halve the drain junction on MIR, which TAIL pumps during the ramp and which the mirror copies out of OUT.
XPP MIR INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XPN OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* Mirror load
* Small devices keep MIR light, which limits the charge that a settled ramp leaves there for the next ramp.
XNM MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO OUT MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads
CW1 MIR VSS 5f
.ends ramp_ota
