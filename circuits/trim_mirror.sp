* Trimmed tail mirror
.subckt trim_mirror VDD VSS IREF T5 T4 T3 T2 T1 T0 TAIL BIASP BIASC

* IREF input, self-cascoded NMOS diode
* Each 0.5 uA unit stacks W/L = 0.5 under W/L = 12, so the lower device sits near 0.12 V and IREF near 0.63 V at tt.
* Every multiplied device also sets mult, because the kit scales its mismatch draw by mult and not by m.
XNR0 NREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
XNR1 IREF IREF NREF VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=10 mult=10

* NMOS copy into the PMOS reference, 5 uA
* BIASP moves with VDD, so the upper devices are L = 2 for a high output resistance.
XNP0 NPSINK IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
XNP1 BIASP IREF NPSINK VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=10 mult=10

* NMOS copy into the cascode bias, 0.5 uA
XNC0 NCSINK IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC1 BIASC IREF NCSINK VSS sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58

* PMOS reference diode, 50 units of 98 nA
* The unit is W = 1, L = 4 at Vsg near 1.04 V, which the comparator's L = 4 tails copy at about 98 nA per um.
* Fifty units rather than 51 make up the 60 nA that the bench's 10 MOhm takes from IREF.
XPR0 XREF BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 mult=50
XPR1 BIASP BIASC XREF VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=50 mult=50

* Cascode bias
* The upper device is driven hard and sits in triode, and its drop sets the source units' drain voltage.
XPC0 YCAS BIASC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XPC1 BIASC BIASC YCAS VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=5 mult=5

* Fixed branch, 74 units
* Cascodes are L = 0.5 to limit drain-induced shift over the supply range, and W = 0.5 keeps TAIL near 50 fF.
XPF0 XF BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=74 mult=74
XPF1 TAIL BIASC XF VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=74 mult=74

* Bit 5, 32 units
XP50 X5 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XP5T TAIL GT5 X5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32
XP5V VSS GV5 X5 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32

* Bit 4, 16 units
XP40 X4 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XP4T TAIL GT4 X4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16
XP4V VSS GV4 X4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16

* Bit 3, 8 units
XP30 X3 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XP3T TAIL GT3 X3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8
XP3V VSS GV3 X3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8

* Bit 2, 4 units
XP20 X2 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XP2T TAIL GT2 X2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4
XP2V VSS GV2 X2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4

* Bit 1, 2 units
XP10 X1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XP1T TAIL GT1 X1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2
XP1V VSS GV1 X1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2

* Bit 0, 1 unit
XP00 X0 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP0T TAIL GT0 X0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP0V VSS GV0 X0 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Steering gate drivers
* These inverters run between VDD and BIASC, so an on cascode gate sits exactly at BIASC.
XIT5P GT5 T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT5N GT5 T5 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV5P GV5 GT5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV5N GV5 GT5 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT4P GT4 T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT4N GT4 T4 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV4P GV4 GT4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV4N GV4 GT4 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT3P GT3 T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT3N GT3 T3 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV3P GV3 GT3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV3N GV3 GT3 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2P GT2 T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT2N GT2 T2 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV2P GV2 GT2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV2N GV2 GT2 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1P GT1 T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT1N GT1 T1 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV1P GV1 GT1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV1N GV1 GT1 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT0P GT0 T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIT0N GT0 T0 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV0P GV0 GT0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIV0N GV0 GT0 BIASC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Estimated wire loads
CW1 NREF VSS 5f
CW2 NPSINK VSS 5f
CW3 NCSINK VSS 5f
CW4 XREF VSS 5f
CW5 YCAS VSS 5f
CW6 XF VSS 5f
CW7 X5 VSS 5f
CW8 X4 VSS 5f
CW9 X3 VSS 5f
CW10 X2 VSS 5f
CW11 X1 VSS 5f
CW12 X0 VSS 5f
CW13 GT5 VSS 5f
CW14 GT4 VSS 5f
CW15 GT3 VSS 5f
CW16 GT2 VSS 5f
CW17 GT1 VSS 5f
CW18 GT0 VSS 5f
CW19 GV5 VSS 5f
CW20 GV4 VSS 5f
CW21 GV3 VSS 5f
CW22 GV2 VSS 5f
CW23 GV1 VSS 5f
CW24 GV0 VSS 5f
.ends trim_mirror
