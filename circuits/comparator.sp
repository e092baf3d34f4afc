* Ramp threshold comparator
.subckt comparator VDD VSS INP INN BUSY CTAIL CBIAS COMP FLAG PBIAS

* The preamplifier tail (6 uA) and the load bias (1 uA) come from units in the trim array.

* input pair
* The pair's and the mirror's threshold mismatch set most of the calibrated code's spread: 9.3 mV, about
* 2.1 of 2.4 codes over 60 samples at ss_cold, with W = 8 here and W = 1.5, L = 1 in the mirror.
* W = 16 cuts the pair's share by 1/sqrt(2) and lifts its gm by 14 % for 0.6 ns of delay. W = 16, L = 2
* cost 2.8 ns.
* The well is tied to VDD, not to the common source, because the body effect then lifts the common source
* and keeps the pair's drains out of triode at ff_hot.
* Each half is drawn as four fingers of w=4, interleaved ABBA with XM1 outside and a dummy at each end.
XM1 mirror INP CTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 preout INN CTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* mirror load
* L = 4 puts the mirror in strong inversion, so its gm is 0.44 of the pair's and its mismatch counts at that
* weight at the input. With four times the old area its share of the offset fell from about 6 mV to 1.4 mV.
* Its gate swings further, which the pair's overlap couples onto RAMP and into the decision: the slope error
* at ff_hot rose from 0.1 % to 0.7 %, and a VDD step during the decision moves the delay by up to 0.8 ns,
* against 0.3 ns before. L = 2 gives 0.3 % and 0.5 ns, but 18 % more offset.
* Low-threshold devices keep the mirror's gate low, which leaves the pair 0.29 V at the trip point at ff_hot.
* Each half is drawn as two fingers of w=0.75, l=4, interleaved ABBA with XM3 outside.
XM3 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 preout mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58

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
* The driver is shorter than a mirror half, because a matched one (W = 0.75, L = 2) cuts its gm by a third
* and added 3 ns of delay. It trips 0.3 to 2.3 mV before the balance point, which the calibration takes out.
* It is drawn as one finger of w=0.75 beside the mirror, between the mirror's dummies.
XMT2 gain PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 gain preout VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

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
