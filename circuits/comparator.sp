* Ramp threshold comparator
.subckt comparator VDD VSS INP INN BUSY BIASP BIASC COMP FLAG

* preamplifier tail, 60 trim units and their cascodes
XMT1 tail1 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=60 mult=60 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1C source BIASC tail1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 m=60 mult=60 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input pair
* The pair is kept small, so it loads RAMP with under 8 fF. Its offset is calibrated out.
* The well is tied to VDD, not to the common source, because the body effect then lifts the common source
* and keeps the pair's drains out of triode at ff_hot.
XM1 mirror INP source VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 preout INN source VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
* Low-threshold devices keep the mirror's gate low, leaving the pair 0.24 V or more of drain-source voltage.
XM3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 preout mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* load bias, 10 trim units into an nfet diode, mirrored into a short pfet diode
XMB1 tail3 BIASP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1C nbias BIASC tail3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.25 m=10 mult=10 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 pbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage
* The load is a short pfet, not a long trim unit, because a long unit pulled into triode hangs its whole
* channel charge on the output and slows the trip by tens of nanoseconds.
* The driver matches a mirror half and carries the same 3 uA, so it trips at the balance point over supply.
XMT2 gain pbias VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 gain preout VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* inverters to logic levels
XM6 sharp gain VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 sharp gain VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM8 compb sharp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM9 compb sharp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM10 COMP compb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 COMP compb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* flag mask, FLAG = NOR(compb, BUSY)
XM12 FLAG compb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 FLAG BUSY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 stack BUSY VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM15 FLAG compb stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* estimated wire loads
Cw1 tail1 VSS 5f
Cw2 source VSS 5f
Cw3 mirror VSS 5f
Cw4 preout VSS 5f
Cw5 tail3 VSS 5f
Cw6 nbias VSS 5f
Cw7 pbias VSS 5f
Cw8 gain VSS 5f
Cw9 sharp VSS 5f
Cw10 compb VSS 5f
Cw11 stack VSS 5f
.ends comparator
