* Ramp follower OTA
.subckt ramp_ota VSS INP INN OUT TAIL

* Input pair, W/L = 57 in weak inversion
* The wells sit on TAIL, so the pair shows no body effect while TAIL follows the ramp.
XPP MIR INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPN OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Mirror load
XNM MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO OUT MIR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Estimated wire loads
CW1 MIR VSS 5f
.ends ramp_ota
