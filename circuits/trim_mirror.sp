* Trimmed tail mirror
.subckt trim_mirror VDD VSS IREF T5 T4 T3 T2 T1 T0 TAIL CTAIL CBIAS BIASP BIASC RAIL

* IREF input, self-cascoded NMOS diode
* Each 0.5 uA unit stacks W/L = 0.5 under W/L = 12, so the lower device sits near 0.12 V and IREF near 0.63 V at tt.
* Every multiplied device also sets mult, because the kit scales its mismatch draw by mult and not by m.
XNR0 NREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
XNR1 IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=10 mult=10

* NMOS copy into the PMOS reference, 5 uA
* BIASP moves with VDD, so the upper devices are L = 2 for a high output resistance. Under the cascode their
* drains sit near 0.24 V, against 0.63 V on the diode, which copies 0.5 % less current, so the lower devices are
* 0.5 % wider than the diode's and the LSB stays at 127 to 128 nA.
XNP0 NPSINK IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.01 l=4 ad=0.5829 as=0.5829 pd=4.6 ps=4.6 m=10 mult=10
XNP1 NPCAS IREF NPSINK VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=10 mult=10
* A narrow cascode keeps the 240 um of upper drain off BIASP, which then sees about 2 fF of drain and overlap
* to VSS, against about 7 pF to VDD in the unit gates and the core's capacitor.
XNPK BIASP NCAS NPCAS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS copy into the cascode bias, 1 uA
* Two units into two PMOS units below keep the one-unit drop and let BIASC settle within about 1 us of power-up.
* The lvt cascode on IREF keeps the upper drains off BIASC, and their overlap off IREF, through which a VDD
* step would move every sink's current. It leaves the copy's drain near 0.1 V, which takes 7.5 % of the
* current, so the lower devices are 7.5 % wider.
XNC0 NCSINK IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.15 l=4 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 m=2 mult=2
XNC1 NCCAS IREF NCSINK VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=2 mult=2
XNCK BIASC IREF NCCAS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS copy into the steering rail, 2 uA
* Cascoded on IREF like the BIASC copy, and for the same reasons.
XND0 NDSINK IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2.15 l=4 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 m=4 mult=4
XND1 NDCAS IREF NDSINK VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=4 mult=4
XNDK RAIL IREF NDCAS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bias of the BIASP sink's cascode
* A unit on BIASC feeds 0.5 uA into a replica of XNPK at a tenth of its current, standing on a long triode
* device. XNPK's source then sits at about that device's drop, 0.22 to 0.25 V over the corners, and XNPK keeps
* 0.25 V or more at ss_cold, where BIASP is near 0.48 V. The gate on IREF would leave the sink 0.1 V.
* BIASC's own sink hangs on IREF alone, so no state holds every line at VDD. BIASC lags a fast VDD step by
* about 1 %, and through this branch that adds about 0.1 % of the step to BIASP's lag at a few megahertz.
* The triode device is one of L = 15, since the ss model rejects L = 20 at W = 0.42.
XPK NCAS BIASC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNK1 NCAS NCAS YK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNK0 YK NCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS reference diode, 39 units of 128 nA
* The unit is W = 1, L = 4 at Vsg near 1.05 V. 39 units set a 128 nA LSB, which with the 58-unit fixed branch
* centres the extracted core's calibrated codes in the range and keeps code 0 under 7.5 uA at ff_hot
* (the bench's 10 MOhm takes 60 nA of IREF).
XPR0 XREF BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=39 mult=39
XPR1 BIASP BIASC XREF VDD sky130_fd_pr__pfet_01v8 w=19.5 l=0.5 nf=3 ad=3.77 as=3.77 pd=27.16 ps=27.16

* Cascode bias
* The upper device is driven hard and sits in triode, and its drop sets the source units' drain voltage.
* One unit's length (two in parallel at 1 uA) drops 0.16 to 0.21 V over the corners and temperatures. Two
* in series left the sources 0.10 V at -20 C once the cascodes were drawn wide, and the timeout then drifted
* 1.4 % over temperature.
XPC0 YCAS BIASC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XPC1 BIASC BIASC YCAS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Steering rail for the gate drivers
* Each code write dumps a cascode gate's charge into the drivers' low rail, so the rail carries 2 uA and a 1.7 pF
* gate capacitor of its own, and BIASC, which holds the fixed branch and the reference, never sees it.
* Three upper units at twice the current of XPC0's two set the rail about 40 mV below BIASC, which leaves the
* steered source units 0.19 V or more and keeps them saturated while a write lifts the rail.
XPS0 YRAIL RAIL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 mult=3
XPS1 RAIL RAIL YRAIL VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XPSC VDD RAIL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2

* Fixed branch, 58 units
* Cascodes are L = 0.5 to limit drain-induced shift over the supply range. Each branch's cascode is one device
* of 0.5 um per unit, drawn with few fingers, because its current is set by the units below it. A finger per
* unit put about 300 more devices into the extracted core, which took the watchdog bench past 3.5 minutes.
XPF0 XF BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=58 mult=58
XPF1 TAIL BIASC XF VDD sky130_fd_pr__pfet_01v8 w=29 l=0.5 nf=4 ad=4.205 as=6.307 pd=30.16 ps=45.24

* Bit 5, 32 units
XP50 X5 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XP5T TAIL GT5 X5 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XP5V VSS GV5 X5 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* Bit 4, 16 units
XP40 X4 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XP4T TAIL GT4 X4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP4V VSS GV4 X4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bit 3, 8 units
XP30 X3 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XP3T TAIL GT3 X3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3V VSS GV3 X3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Bit 2, 4 units
XP20 X2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XP2T TAIL GT2 X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2V VSS GV2 X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bit 1, 2 units
XP10 X1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XP1T TAIL GT1 X1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1V VSS GV1 X1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Bit 0, 1 unit
XP00 X0 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0T TAIL GT0 X0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP0V VSS GV0 X0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Comparator preamplifier tail, 51 units
XPT0 XCT BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=51 mult=51
XPT1 CTAIL BIASC XCT VDD sky130_fd_pr__pfet_01v8 w=25.5 l=0.25 nf=4 ad=3.697 as=5.546 pd=26.66 ps=39.99

* Comparator load bias, 8 units
XPB0 XCB BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XPB1 CBIAS BIASC XCB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Steering gate drivers
* These inverters run between VDD and RAIL, so an on cascode gate sits at RAIL.
XIT5P GT5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT5N GT5 T5 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV5P GV5 GT5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV5N GV5 GT5 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT4P GT4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT4N GT4 T4 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV4P GV4 GT4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV4N GV4 GT4 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT3P GT3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT3N GT3 T3 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV3P GV3 GT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV3N GV3 GT3 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2P GT2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2N GT2 T2 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV2P GV2 GT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV2N GV2 GT2 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1P GT1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1N GT1 T1 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV1P GV1 GT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV1N GV1 GT1 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT0P GT0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT0N GT0 T0 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV0P GV0 GT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV0N GV0 GT0 RAIL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim_mirror
