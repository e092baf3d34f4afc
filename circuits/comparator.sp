* Ramp threshold comparator
.subckt comparator VDD VSS INP INN BUSY CTAIL CBIAS COMP FLAG PBIAS

* The preamplifier tail (6 uA) and the load bias (1 uA) come from units in the trim array.

* input pair
* W = 8, L = 1 halves the offset of the first W = 4, L = 0.35 pair (14 mV to 7 mV sigma at ss_cold with the
* longer mirror below), which set most of the calibrated code's spread. The offset itself is calibrated out.
* The well is tied to VDD, not to the common source, because the body effect then lifts the common source
* and keeps the pair's drains out of triode at ff_hot.
* Each half is drawn as two fingers of w=4, interleaved ABBA with XM1 outside and a dummy at each end.
XM1 mirror INP CTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 preout INN CTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load
* Low-threshold devices keep the mirror's gate low, leaving the pair 0.24 V or more of drain-source voltage.
* L = 1 for matching, since the mirror's offset adds to the pair's.
* Each half is drawn as two fingers of w=0.75, interleaved ABBA with XM3 outside.
XM3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 preout mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* load bias, mirrored into a short pfet diode
* PBIAS is a port, so that timer_core names the net and a probe of it reads the same in the extraction.
XMB2 CBIAS CBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 PBIAS CBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PBIAS must follow a fast VDD step, or the gain stage's load current and the delay move with it.
* Two 25 um2 lvt gates against XMB3's drain and the gain node's overlap cut its lag behind a 100 mV step
* from 16 mV to under 5 mV.
XMBC0 VDD PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 mult=2

* gain stage
* The load is a short pfet, not a long trim unit, because a long unit pulled into triode hangs its whole
* channel charge on the output and slows the trip by tens of nanoseconds.
* The driver matches a mirror half and carries the same 3 uA, so it trips at the balance point over supply.
* It is drawn as two fingers of w=0.75 beside the mirror, between the mirror's dummies.
XMT2 gain PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 gain preout VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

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

.ends comparator
