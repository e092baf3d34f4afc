# Design notes

Each entry is a failure met while building the watchdog, with its cause and the fix. Figures are from
the block benches named in each entry, run with `signoff sim` on the schematic.

## Reset switch too weak at 0.7 V

At 4 um / 0.15 um the switch measured 520 Ohm at ss_cold with RAMP at 0.7 V, against the 400 Ohm
budget, while it was 213 Ohm at 50 mV. With 0.7 V across it the device nears saturation. The switch
is now 7 um wide, which gives 293 Ohm at 0.7 V and ss_cold. Its off leakage stays near 10 pA at ff_hot.

## Comparator gain stage slow to fall

A cascoded long trim unit as the gain stage's load put the comparator delay at 33 ns. With the output
high that load sits in triode, and about 1 pF of channel charge hangs on the output node. The load is
now a short pfet (L = 1 um) on its own small bias branch, and the delay is 7.3 to 8.4 ns over the
corners.

## Comparator first stage without gain at ff_hot

With the pair's well on its common source and a regular nfet mirror, the pair kept only 0.10 V of
drain-source voltage at ff_hot, and the first stage gain fell to 3 to 8. The well now goes to VDD, so
the body effect lifts the common source, and the mirror uses nfet_01v8_lvt. The pair keeps at least
0.24 V.

## Comparator preamplifier output too heavily loaded

L = 1 um mirror and driver devices put about 40 fF on the preamplifier output, which lagged the ramp by
about 6 ns and set the delay near 12 ns. The devices are now L = 0.5 um and the tail was raised from
4 to 6 uA.

## Trim array non-monotonic under mismatch

With `m = 32` alone, the kit scaled each branch's mismatch draw as for one unit, because its draw
divides by sqrt(l w mult) and `m` leaves `mult` at 1. Six of 20 samples were non-monotonic, down to
-232 nA. Every multiplied device in the project now sets `mult` equal to `m`, and the worst of 20
samples at tt is +33 nA.

## OTA pair at L = 0.35 um unstable at ff_hot

The short lvt pair had only 0.18 V of source-gate voltage at ff_hot, and the INN device, whose
drain-source voltage equals that, left saturation. The loop gain fell below 0 dB and the phase margin
read 0.1 deg. The pair is now 40 um / 1 um, with a phase margin near 91 deg at every corner.

## Tail current moved with supply

The tail current moved 0.76 % from 1.62 to 1.98 V, against a 0.5 % budget. An L = 1 um upper NMOS
device tracked BIASP, and L = 0.25 um cascodes showed drain-induced shift. The NMOS stack was
lengthened (L = 2 um upper devices) and the cascodes are L = 0.5 um. The change is now 0.22 to 0.32 %.

## TAIL over its capacitance budget

W = 1 um steering cascodes put TAIL at 209 fF against 200 fF, and made a ramp after a stuck pulse run
0.86 % fast. The cascodes are now 0.5 um wide and TAIL is 152 to 168 fF.

## Lowest code too high at ff_hot

With a 50-unit reference diode and a 75-unit fixed branch, code 0 gave 7.49 uA at ff_hot, against
the 7.5 uA limit, because the bench's 10 MOhm takes about 60 nA from IREF. The fixed branch has 74
units.

## Kit flops simulated false with long time steps

With a 10 ns step limit the synthesised logic lost counts in the watchdog bench. At ff_hot the first
reset synchroniser flop never took its high input, and in several mismatch samples at tt a counter
flop changed on the falling clock edge. The same decks gave other results at other step limits, and
correct ones at 0.2 ns. The kit's cell netlists carry no wiring capacitance, so a latch decides within
one time step, and ngspice's default truncation tolerance (trtol = 7) let a step span that decision.
The watchdog and idle decks now set `trtol=1` with a 4 ns step limit, which gave correct sequences at
ff_hot and in the failing samples. A watchdog run takes about 100 s on one thread.

## Temperature lost in the drift search

The drift bench set 27 C once and then ran its search with `reset` between trials, which restores
the deck's temperature, so the search ran at the corner's temperature. The temperature is now set
after each `reset`.

## Search state lost between runs

In the supply bench the loop counters were created after the first run, so they lived in that run's
plot, and the next run could not see them. Loop state is now created before the first run, in the
constant plot, and each trial's timeout is copied there by name.

## Cascode bias disturbed at every code write

The steering inverters first ran between VDD and BIASC, so each code write dumped the gate charge of
a bit's cascodes into BIASC. At ss_cold BIASC rose from 0.42 V to 0.50 V at a write and took about
100 ns to settle, which lifted the MSB sources' drain to 1.50 V and left them 0.12 V. The drivers now
run from a rail of their own (RAIL), which carries 2 uA and a 1.7 pF gate capacitor. On the extracted
core BIASC now moves by at most 10.9 mV at ss_cold and 12.4 mV at tt over the whole calibration
(watchdog.biasc_step_mv in the sign-off run).

## Steering rail no lower than BIASC

The first rail was a four-times copy of the BIASC generator, so it sat exactly at BIASC (0.421 V at
ss_cold) and gave the steered sources the same 0.18 V as before. Fewer upper units in the rail's
generator set it about 40 mV lower, so the steered sources keep more room than the fixed branch.

## Calibrated code spread by the comparator's offset

Over 20 samples at ss_cold the calibrated code spread with a sigma of 5.95 codes
(`signoff sim signoff/watchdog.toml supply --corner ss_cold --samples 20`), so a slow part could pin
at the top of the range. The tail current alone varied by 1.2 % (trim bench, same samples), about
1.3 codes. The comparator's trip point varied by 14.3 mV, 3.6 % of VTH and about 4 codes: the
W = 4, L = 0.35 lvt pair and its L = 0.5 mirror were the largest contributor. The pair is now
W = 8, L = 1 and the mirror and gain driver L = 1, which gave 7.0 mV and a code sigma of 2.9 on the
schematic, and 1.7 codes on the extracted core (sign-off run, project row code_sigma_ss_cold). The
longer devices slow the comparator, which moved the calibrated codes up by about three.

## Calibrated codes off centre

With a 50-unit reference diode and a 74-unit fixed branch the codes were 23 at ff_hot, 35 at tt and
48 at ss_cold on the schematic. On the first extracted core, with the slower comparator and the MIM
parasitic below, they rose to 28, 39 and 51. The fixed branch can't grow to pull them down, because
code 0 must stay under 7.5 uA at ff_hot. A 39-unit reference raises the LSB to 127 nA, and a 58-unit
fixed branch keeps code 0 at 7.31 to 7.37 uA. The extracted core now calibrates to 23 at ff_hot, 33
at tt and 43 at ss_cold, and code 63 gives 15.4 uA. The comparator's tail and bias keep their
currents with 51 and 8 units.

## MIM units extract with extra top-plate capacitance

Magic's extraction of each MIM unit gives, beside the capacitor itself, about 55 fF from the top
plate's metal4 to the bottom plate's metal3, which the capacitor's own plate shields in silicon. The
four units add about 0.22 pF on RAMP in the extracted core, against 0.1 pF budgeted. The calibration
absorbs it, and it moves the calibrated codes up by about 4 %. The figures of the extracted core keep
it, so they err on the slow side.

## Extracted watchdog bench too slow

With one drawn finger for each cascode unit, the extracted core held 808 devices, and one watchdog
run took 3 min 31 s on one thread at ss_cold, against 3 minutes. Each branch's cascode is now one
device of 0.5 um per unit with at most 8 um a finger, since the units below set its current. The
core has 502 devices, and the same run took 2 min 27 s (both timed with
`signoff sim signoff/watchdog.toml watchdog --corner ss_cold --samples 0`).

## Source units out of saturation after the cascodes were widened

The wide cascodes no longer matched the BIASC generator's narrow diode, and the source units were
left 0.10 V at -20 C (0.14 V at 85 C). Their current then moved with temperature, and the stretch
row drift rose from 0.37 % to 1.37 % at ss_cold in the sign-off run. One triode unit in place of two
above the BIASC diode, and three in place of five above the rail's, give the units 0.16 to 0.21 V
over the corners and temperatures, and the drift is 0.11 % to 0.33 % on the extracted core
(`signoff sim signoff/watchdog.toml drift` at each corner).

## Layout: short-gate cascodes shorted by their own gate contacts

Drawn as one generated device with several fingers, the L = 0.25 um comparator cascodes (XPT1, XPB1)
got some gate contacts on the side of the drain wiring, and LVS found CTAIL shorted to BIASC. They
are now drawn as one generated device a finger, which extracts to the same devices.

## Layout: OTA dummies on a drain

With ABBA in one row, the shared drain strips fell at the row's ends, so an end dummy would have sat
on MIR or OUT and LVS would not drop it. The pair is drawn in two rows, dummy A A B B dummy over
dummy B B A A dummy, with TAIL at both ends of each row, so every dummy has all its terminals on TAIL.

## Layout: substrate taps under the trim array's NMOS rows

Magic's full rules flagged the tall w = 24 um NMOS fingers of the IREF mirror as too far from a
substrate tap. A second tap strip runs above them.

## Layout: top-cell procedures shadowing Magic's commands

The first core script named its own procedures `label` and `path`, which hid Magic's commands of the
same names, and the build stopped at the first port label. They are now `tag` and `run`, and each
leaf keeps its procedures in a namespace of its own.

## Layout: VREF capacitor's vias on the VSS run's corner via

The VREF filter unit was first placed over the end of the VSS run under the follower, so that the
metal4 strip on its bottom plate's edge lay on the run's metal4 drop. The generator's via3 strip then
overlapped the via3 at the run's corner, and both DRC decks flagged via3 spacing and width there. The
unit now sits just above the run's metal3, and its strip still lands on the drop.

## Layout: LEF pins cut down by a via on their pads

With the VREF and VTH capacitors wired from a via3 on each port's metal3 pad, Magic wrote those two
pins as 0.1 um slivers, since it takes a pin from the plain metal3 under the label and the via
covered the middle of the pad. The via now sits 1 um off the pad, and the LEF's pins are as before.

## Model off by a percent with one comparator delay

The comparator's delay from the 0.4 V crossing to COMP was 12.6 ns at code 16 and 11.3 ns at code 48
at tt, because a steeper ramp overdrives the preamplifier sooner. With the mean of the two as one delay,
the model missed the extracted core by about 0.6 % at code 0 and 1.0 % at code 63. The model now takes
the delay as DELAY + V_OFFSET / slope, a line through the two fitted codes, and its worst error is
0.30 % (model bench at tt, ss_cold and ff_hot).

## Fast corner timed with the slow corner's pin loads

With CORNERS = slow fast, the flow reads both Liberty files into one session, and the fast corner's
delays used the pin capacitances of the first library read, the slow one. The routed logic's hold
slack at the fast corner was 0.107 ns in the flow's session and 0.109 ns with the fast Liberty alone.
`scripts/flow.py` therefore times each corner in a session of its own and holds the flow's own worst
slacks to those within 20 ps.

## Port buffers from the delay-cell family

Left to choose, the flow's port buffering placed clkdlybuf4s15_1 on every port, 0.1 to 0.2 ns slower
than buf_2 on COMP and START, whose delays both move the calibrated timeout. The flow configuration now
names buf_2 for the port buffers.

## Timeout moved by a square supply ripple

Under a 100 mV square ripple at 2.2 MHz with 5 ns edges, a stuck pulse was flagged between 195.9 ns and
208.1 ns at tt and ss_cold (`make ripple`). In a one-off run of the timer fixture with a single 100 mV
step of VDD in 5 ns during a ramp at tt (a scratch deck, not kept), the step raised the source units'
source-gate voltage by 4 mV and made the ramp about 4.5 % steeper until BIASP settled, because BIASP
follows VDD through the units' own capacitance but keeps some to ground. No fix is in the circuit yet. A
bypass capacitor from BIASP to VDD would reduce the step, and the datasheet asks for a filtered VDD
meanwhile.

## Whole-circuit runs at their time-out

A fresh-clone CI run failed the two mismatch rows of the watchdog bench because two of the 20 samples
had not finished after the bench's 6 minutes. The extracted watchdog run, which took 2 min 27 s when
that allowance was set, took 285 s alone on the same machine later, and 5.5 to 5.9 minutes with eight
runs at once. The idle bench, which runs nearly as long and had no allowance of its own, took 297 s in
that CI run. Both benches now get 10 minutes. A run that does not finish still fails its rows.

## Timeout moved by a fast supply step

A 100 mV step of VDD in 5 ns during a stuck pulse moved the timeout by up to 2.96 % at tt, 3.32 % at
ss_cold and 2.62 % at ff_hot (ripple_step bench on the extracted core, before the fix). The saved
nodes of the step down 100 ns into the ramp at tt showed how far each bias line lagged VDD, and how
far VTH moved, in mV:

| Node | 2 ns into the edge | 10 ns after its start | 100 ns after its start |
|---|---|---|---|
| BIASP | 1.9 | 4.0 | 2.2 |
| BIASC | 13.0 | 24.0 | 6.9 |
| RAIL | 3.6 | 7.5 | 5.4 |
| comparator pbias | 5.5 | 9.0 | 1.4 |
| VTH | 2.8 | 0.1 | 0.4 |

To find which lag mattered, a scratch copy of the extracted netlist, outside the project, tied one
line at a time to VDD (or VTH and VREF to VSS) with an ideal 1 nF and reran steps at 0, 100, 185 and
195 ns. BIASP alone took the worst change from 2.96 % to 0.38 %. BIASC, RAIL, pbias and the references
each changed it by less than 0.1 %, and all of them together with BIASP left 0.22 %. BIASP sets every
source unit's gate, and the units' current moves by about 1 % for each millivolt of lag, while BIASC
and RAIL only move the units' drains. An AC run put BIASP's lag at 4.5 % of a fast step, from about
300 fF to VSS and IREF (mostly the 240 um of NMOS sink drain on the line) against about 7 pF of unit
gates to VDD.

The BIASP sink now carries 1 uA through two NMOS units in place of 5 uA through ten, and the
reference diode has 8 units in place of 39. MOS capacitors of lvt pfets tie BIASP, BIASC and RAIL to
VDD, two more sit on the comparator's pbias, and MIM units hold VTH and VREF to VSS. With 15 BIASP
units the extracted core changed by 0.78 % at tt, 0.89 % at ss_cold and 0.64 % at ff_hot, and the
comparator's delay by 0.27 to 0.37 ns. A scratch run with ten more units on BIASP took ss_cold to
0.68 %, so BIASP has 25. In the sign-off run of commit d8feb56 the change is 0.66 % at tt, 0.72 % at
ss_cold and 0.48 % at ff_hot, and the comparator's delay moves by 0.20 to 0.39 ns. BIASC now moves by
at most 1.0 mV over a calibration, against 12.4 mV before.

The smaller reference costs matching. Over 20 samples the calibrated code's sigma rose from 1.71 to
3.23 codes at ss_cold and from 1.50 to 2.60 at ff_hot (means 43.35 and 23.4, same run), which still
keeps each mean more than four sigma inside 0 to 63.

## LSB lost with the smaller reference

Eight reference units on 1 uA first gave a 125 nA LSB in place of 128 nA, and the fixed branch went
to 59 units to hold the codes. The untrimmed timeout at ss_cold then rose from 225.0 ns to 228.9 ns
against the stretch row's 230 ns (sign-off run of commit 615027f), and no fixed-branch count kept both
that margin and code 0 under 7.5 uA at ff_hot. The sink's two lower devices are now 2.05 um wide
against the diode's 2 um, which copies 1.027 times a fifth of IREF and gives back the 128 nA LSB with
the 58-unit fixed branch. The upper devices keep 24 um, since their drains are on BIASP. The untrimmed
timeout at ss_cold is 224.9 ns again (commit d8feb56).

## Calibrated to code 63 after a power-up

With VDD ramped from 0 in 0.2 us and RST_N released 5 us after VDD's 1.62 V crossing, the extracted
core of commit c29d4aa calibrated to code 63 at tt: no trial's ramp fired, CAL_DONE rose after 50.3
cycles as usual, and a stuck gate after CAL_DONE was not flagged within 400 ns (power-up bench,
`signoff sim signoff/watchdog.toml powerup --corner tt --samples 0`, on that core). The supply-ripple
fix had hung about 20 pF of MOS gate between VDD and BIASP and fed BIASP from a 1 uA sink, so BIASP
rode up with VDD, the source units were cut off, and the sink needed microseconds to slew BIASP down
before the reference diode could settle it. On the schematic of that core the start-up bench found
VDD - BIASP still 0.39 to 0.42 V short of its final value 5 us after the crossing at every corner.

The fix cuts BIASP's capacitance to VSS instead of adding capacitance to VDD. A narrow cascode (w = 2,
l = 0.5) now sits between BIASP and the sink's 240 um of upper drain, so BIASP sees about 2 fF of
drain and overlap to VSS, and the layout runs BIASP's wiring over n-well tied to VDD. The 5 uA sink of
ten units and the 39-unit reference are back, and four lvt MOS units (about 3.4 pF) remain on BIASP
beside the array's own gates. The cascode's gate comes from a unit on BIASC feeding a replica of it
at a tenth of its current on a long triode device, which sets the sink's drain near 0.23 V at every
corner. Every line now starts from IREF alone (IREF to BIASC to the cascode bias to BIASP, and IREF to
RAIL), so no state holds them all at VDD.

Gating the cascode from IREF was tried first, in a scratch deck and in a first layout: with the gate at
0.63 V the sink's drain sat at 0.07 to 0.16 V and the sink lost 5 % of its current (4.70 against 4.94
uA at tt), and in the whole array the tail current at code 0 fell from 7.44 to 4.4 to 5.9 uA.

## Start-up held back by BIASC

The first cut of the fix settled in 5.3 to 5.9 us on the schematic (start-up bench at the three
corners), because the cascode's gate bias comes from BIASC, which its 0.5 uA sink slewed into about
2.7 pF. BIASC now carries 1 uA through two units in place of one and a single lvt capacitor unit, and
RAIL keeps its 2 uA with a single unit, which brought every line within its band 1.73 to 1.80 us after
the crossing. The long triode device of the cascode bias was first L = 20 at W = 0.42 um, which the ss
model rejects in its parameter check, so it is L = 15.

## Supply step through the NMOS sinks' drains

With the fix in place the ripple step bench first gave 0.87 % at tt on the schematic, against 0.48 %
before. An AC run of BIASP's lag behind VDD peaked at 1.1 % of the step near 3 MHz. The wide drains of
the BIASC and RAIL sinks coupled 0.84 % of a VDD step into IREF, which moves every sink's current, and
with four times less capacitance on BIASP that current change now showed. BIASC's own lag of 4.5 %
also moved the cascode bias's current and so the charge on the sink's drain. Both sinks now have an lvt
cascode gated on IREF, which keeps their drains off IREF and off the lines, and the bench gave 0.48 %
at tt, 0.58 % at ss_cold and 0.40 % at ff_hot on the schematic. The cascodes leave the copies' drains
near 0.1 V and take 7.5 % of their current, so their lower devices are 7.5 % wider. A separate PMOS
diode line on IREF for the cascode bias was tried too, and gave 0.20 to 0.36 uA over the corners and
left the sink's drain at 0.19 V at ss_cold, so the bias stayed on BIASC.

## LSB and array capacitance under the sink cascode

Under the cascode the sink's upper drains sit near 0.24 V in place of the diode's 0.63 V, and the LSB
fell to 126.95 nA at ff_hot and 127.17 nA at ss_cold. The sink's lower devices are 0.5 % wider
(w = 2.01 um), which gives 127.6 to 127.9 nA. The array's own unit gates turned out to hold about
3.4 pF on BIASP, not the 6 to 7 pF estimated, so with no MOS capacitor of its own BIASP could take only
about 10 fF of wiring to VSS before the 300-to-1 ratio failed. Four lvt units raise that to about
20 fF, at a cost of about 0.6 us of start-up.

## Layout: BIASP's wiring beside a VSS track

With the first n-well shield under BIASP's riser, lane and trunk, the extraction still gave 9.7 fF from
BIASP to VSS. An extraction with the substrate taps removed showed 5.6 fF of that as coupling to VSS
metal: BIASP's track from the reference cascode ran 72 um beside the VSS track of the lower-well row,
two tracks apart. The reference cascode now sits at that row's right end, beside the trunks, and the
shield reaches the cell's edge and the gap beside the capacitors. BIASP then has about 4.7 fF of wiring
and 1.5 fF of the cascode's drain junction and overlap to VSS and the nets tied to it, against 3.3 pF
of wiring and MOS units to VDD (Magic extraction of timer_core summed by hand, junctions from an
operating point at tt).

## Layout: estimated wire loads left in the schematic

Once the wiring was drawn, LVS failed on the two estimated wire capacitors on BIASP, which a drawn
cell's schematic can't hold. They are removed from circuits/timer_core.sp, and the extraction carries
that wiring.

## Code spread and trim steps on the extracted core

The sign-off run of commit 8fd7e2c gave a code sigma of 2.08 at ss_cold against the project row's
2.0, and 1.61 at ff_hot, over 20 samples on the extracted core. The smallest trim step under mismatch
fell to 14.9 nA in one of its 20 samples (the next lowest was 74.4 nA). In that sample every bit
carried a few percent more or less than its binary share (bit 5 at 3.89 uA against bit 4 at 2.00 uA),
far more than the units' own mismatch. An operating point of that sample showed the source units 0.18
to 0.21 V from VDD to their drains at tt, close to triode, so a branch cascode's threshold mismatch
moves its branch's current. Both rows are open for the next change to the array and comparator.

The code's spread was then taken apart on the schematic with a scratch bench outside the project,
which timed the ramp at a fixed code, measured the comparator's static offset on a slow ramp and read
each device's threshold draw, with signoff's seeds (its code matched the supply bench's in 20 of 20
samples at both corners). Over 60 samples at ss_cold the code sigma was 2.41, of which the comparator's
offset (9.3 mV, 2.07 codes, the pair and the mirror about equal) and the tail current (1.47 %, 1.38
codes, mostly the NMOS copy into the BIASP reference and the reference diode) were nearly all. A pair
of W = 16, L = 1 and a mirror of L = 4 halved the offset and gave 1.99 at ss_cold and 1.64 at ff_hot on
seeds 1 to 20 (1.78 and 1.36 over 60 samples), at 1.5 ns more comparator delay, 0.83 ns of delay shift
under a supply step near the decision against 0.5 ns budgeted, and 0.68 % of slope error at ff_hot.
Doubling the NMOS copy's lower devices (W = 4, L = 8) brought 60 samples to 1.43 at ss_cold. Neither
change is in the circuit yet, since both need the comparator and the array redrawn. The scratch bench
also showed that the trim bench does not share the supply bench's mismatch draws, because its fixture
instantiates the comparator's loads before the core, and ngspice draws mismatch in instance order.

## Code spread: the comparator alone, not the NMOS copy

Both changes found on the schematic were drawn and tried on the extracted core, with the supply bench at
20 samples a corner and the ripple step bench at the three corners (`signoff sim`, extracted):

| Change | Code sigma, ss_cold | Code sigma, ff_hot | ripple_step tt, ss_cold, ff_hot (%) |
|---|---|---|---|
| none (sign-off run of commit 8fd7e2c) | 2.08 | 1.61 | 0.775, 0.878, 0.636 |
| pair W = 16, mirror L = 4, and the NMOS copy and diode at W = 4, L = 8 | 1.45 | 1.36 | 1.031, 1.107, 0.847 |
| the NMOS copy and diode at W = 4, L = 8 alone | 1.55 | not run | 0.976, 1.083, 0.865 |
| pair W = 16, mirror L = 4 alone | 1.23 | 1.19 | 0.790, 0.841, 0.625 |

The larger NMOS devices cost the ripple row about 0.2 % on the extracted core, against 0.05 % on the
schematic, and the cause was not found: the extraction's wiring capacitance on BIASP, BIASC and RAIL
is the same within 1 fF, and IREF gains 25 fF to VSS. The core keeps the NMOS copy and diode at W = 2,
L = 4 and takes the comparator change alone. Each sample's mismatch draw follows the extracted device
order, so the sigmas of different layouts come from different draws.

The whole circuit under mismatch (`make mismatch` of commit c3c71e9) shows what the longer mirror
costs besides. At ss_cold the stuck pulse is flagged 2.6 ns sooner on average (mean 198.9 ns, least
197.6 ns, against 201.5 ns and 198.5 ns on the core of commit ce5531a), and the second stuck pulse,
20 ns after the first ends, is flagged 1.7 ns before the first, against 1.3 ns. The watchdog bench's
own codes, on other draws than the supply bench's, spread with a sigma of 2.02 at ss_cold and 1.45 at
ff_hot, against 2.78 and 2.11. The lower timeouts were not analysed further. They keep 5.6 ns from the
192 ns limit.

On the schematic, more MOS capacitance on BIASC (two units) took the ripple row at ss_cold from 0.74 %
to 0.61 % with the larger comparator, and a tenfold BIASP capacitor from 0.74 % to 0.58 %. Every
variant left a step at the start of the ramp as the worst case: the ramp current stays about 0.7 %
high for the rest of the ramp, several times what the supply row's DC change gives.

## CI past 30 minutes

The fresh-clone CI run of commit da76ecc took 2142 s. The watchdog's rows took 1879 s of it, 60 % of
that in the 23 whole-circuit runs. The calibrated code's four rows, with 40 supply-bench samples, now
sit in signoff/code_spread.toml, which `make mismatch` runs and records. The trim bench stepped its 64
codes with an `op` each, about 0.7 s an operating point on the extracted core. It now sweeps a single
code source in DC, with the six bits split from it by behavioural sources in the fixture, and each
code starts from the last one's solution. The currents match the old bench's within 20 pA, and a run
takes 9 s of simulation instead of 54 s on one thread.

The fresh-clone CI run of commit c3c71e9 still took 2238 s, with 1906 s in the watchdog's rows. The
run folders' times show why. signoff starts runs in the order of the rows, the locked rows first, so
the 24 whole-circuit runs (380 to 510 s each with eight at once) fill the first three waves, the short
benches follow, and the three power-up runs (about 330 s) start 1546 s in and end last. The CPU that
the code rows and the trim bench gave back was taken in the middle, not at the end. Moving the
power-up rows to a make target would end the rows at about 1700 s, which with the faults' 280 s is
still over 30 minutes, so the whole-circuit runs themselves must get cheaper.

## Cheaper whole-circuit runs: time-step settings

A whole-circuit watchdog run of commit 32a4497 at tt, run alone with ngspice's `rusage`, took 42,650
Newton iterations over 6,653 accepted and 1,946 rejected time points, and 75 % of its time was spent
loading the matrix of about 8,400 equations. The clock's edges set the step: each period takes about
60 time points, 40 of them after the lock, when only the bench's clock buffer and the logic's clock
gate still switch. The following changes to the deck were tried at tt on the extracted core, four
runs at once, against 406 s for the deck as it stands:

| Change | Run time | Result |
|---|---|---|
| `method=gear` (and with `maxord=2`) | 586 to 624 s | more time points, slower |
| `abstol=1e-10` | 387 s | the same time points |
| `itl4=30` and `itl4=100` | 413 to 423 s | the same: the rejected points fail on truncation error, not on convergence |
| `bypass=1` | about 290 s alone | BIASC's step 1.94 mV against 1.70, so the results move |
| clock from a behavioural source, with no break points | 161 s | lock after 22 cycles and code 63: the flops miscount |
| `trtol=7` (the default) | 183 s | lock after 38 cycles, code 42 |
| `trtol=3` | 163 s | lock after 2 cycles, code 63 |
| `trtol=2` | 241 s | correct at tt |

`trtol=2` was then run on every whole-circuit run of CI: 20 samples and three corners of the watchdog
bench, the idle bench and the power-up bench, with eight runs at once. The watchdog runs took 220 to
322 s, against 380 to 510 s at `trtol=1`. 22 of the 23 runs found the same code as at `trtol=1`.
Sample 20 found 34 in place of 35, because its last trial fired within 0.1 ns of the sample. The
flag times moved by up to 0.9 ns, on the second stuck pulse at ss_cold. The power-up run at ff_hot,
however, locked after 48.27 cycles against 50.27, two cycles early. That is a miscount in the flops,
so the whole-circuit decks keep `trtol=1`.

For the core's own benches, the ripple step bench at `trtol=7` gave a change of 1.16 % against 0.79 %,
and saved 5 s of 81. The trim bench's DC sweep under signoff's start-up file takes 220 iterations a
code, because ngspice's HSPICE-compatible mode, which the kit's models need, starts gmin stepping at
every point of a DC sweep. A sweep of the load voltage alone does the same. With `gminsteps=0` the
sweep fell back to source stepping, which failed, and the currents moved by 65 nA. A sample therefore
takes about 40 s, not the 9 s measured earlier without that start-up file.

The power-up rows, which are the project's own, now run in signoff/powerup.toml, which `make powerup`
runs and records in doc/powerup.md, as the plan allows when CI passes 30 minutes. The whole-circuit
runs that the locked rows need (three corners, 20 samples at tt and the idle bench) then take about
1,350 s with eight at once, and the faults take another 250 s after the rows, because signoff runs
each fault's three corners on one core.

A second set of tolerances keeps `trtol` at its default of 7 and tightens `chgtol`, the charge below
which the truncation error is judged against a fixed floor, so that small logic nodes are held
tighter than the large analog ones. At tt, `chgtol=1e-16` took 332 s (more time points than
`trtol=1`), and `chgtol=1e-15` took 234 s with the right lock and code and flag times within 0.07 ns.
The power-up run at ff_hot with `chgtol=1e-15`, however, locked after 27 cycles at code 50 and
flagged the stuck gate at 154 ns, so that setting miscounts too.

## Layout: BIASP's pin run and the substrate fringe

BIASP, BIASC and RAIL now leave timer_core as metal3 pins on its right edge, each taken from its
capacitor trunk on metal2. With the n-well shield ending 1 um beside BIASP's new run, the extraction gave
BIASP 2.17 fF more to VSS, because Magic sends a wire's fringe to the substrate wherever a well ends
within its 8 um fringe range. The shield now reaches 8.5 um past the run, and BIASP has 4.29 fF to VSS
against 3.22 fF before the pins (extraction summed by hand). A 100 um metal2 test line over n-well
still extracted 16.6 aF/um to the substrate, so that remainder is a floor of the extractor's model,
and metal2 leaks less than metal3 or metal4. The ripple step at tt was 0.785 % after the change.

## Comparison operators in ngspice control code

In the off threshold bench's search, `let passed = a > b` took `> b` as output redirection, so `passed`
held the value of `a`, and the search stopped early at 19.9 ns. The searches use `gt`, `lt` and `eq`.

## Off threshold code at the time step

At tt the off search found code 33 with a 0.1 ns step and 32 with 0.2 ns, because the code-33 trial
fires within a few picoseconds of the 40 ns sample. Either code leaves the threshold inside 38 to
42 ns. The bench uses the 0.2 ns step, which took a corner from 4 minutes to under one.

## OFFCOMP's path through the synchroniser

The off code's synchroniser takes OFFCOMP through a load-enable multiplexer. With OFFCOMP given a
0.6 ns input delay (about one off trim step) the slow Liberty corner missed setup by 0.66 ns. The input
buffer, the multiplexer and the flop's setup take 1.26 ns, so the flow's constraint gives OFFCOMP
1.5 ns, and the setup slack at the slow corner is 0.19 ns. The skew between GATE at the OFF_SHORT
flop and CLK at the synchroniser was estimated from the flow's timing at about 0.2 ns, against the
0.5 ns budgeted.

## CI with the off-time check

The fresh-clone CI run of commit 734004d, the first with off_timer in the watchdog, passed in 3249 s.
Its rows took 2915 s and 21,815 s of CPU. The watchdog bench's 23 runs took 449 to 578 s each with
eight at once, about 13 % more than before, because every whole-circuit run now carries off_timer and
a logic of 27 flops in place of 17. The off threshold bench's 23 runs took 4,948 s, and the three off
pulses runs 1,672 s. signoff starts the project's rows after the locked ones and in the order of the
file, so the off pulses runs started 2,287 s in and ended last. Listing the off pulses rows before the
other project rows would start them about 600 s sooner, and a threshold search that reads the crossing
from fewer transients would cut the off threshold bench, but the rows alone need about 2,600 s on
eight cores even if packed perfectly, so CI stays over 30 minutes until the whole-circuit runs get
cheaper.
