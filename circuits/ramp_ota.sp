* Ramp follower OTA
.subckt ramp_ota VSS INP INN OUT TAIL

* Input pair, W/L = 40 in weak inversion
* The wells sit on TAIL, so the pair shows no body effect while TAIL follows the ramp.
* L = 1 keeps Vsg near 0.3 V at ff_hot, where the INN device runs at Vsd = Vsg; at L = 0.35 it left saturation and the loop gain fell below unity.
* Four fingers of 10 um share two drain strips, which keeps the drain junction on MIR at half that of one wide finger.
* TAIL pumps that junction during the ramp, and the mirror copies its charge out of OUT.
* The fingers are drawn common-centroid over two rows with dummies, and share their source strips with the other half.
XPP MIR INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
XPN OUT INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* Mirror load
* Small devices keep MIR light, which limits the charge that a settled ramp leaves there for the next ramp.
XNM MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO OUT MIR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ramp_ota
