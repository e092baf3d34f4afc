# On-time watchdog

A maximum on-time watchdog for the integrated buck regulator of a SKY130 wearable chip. It raises FLAG
when the high-side gate command (GATE) has stayed high for 200 ns, draws 51.3 uA once calibrated, and
runs from 1.62 to 1.98 V over -20 to 85 C. It holds its timeout under the regulator's own supply
ripple without an external filter. It also raises OFF_SHORT when GATE's last low interval was shorter
than 40 ns, the minimum off-time that the buck needs to refresh its bootstrap.

The timer is a slew-limited follower ramp. While GATE is low an NMOS switch holds a 5 pF MIM capacitor
at ground. When GATE rises the switch opens, and an OTA wired as a follower to VREF (0.7 V) slews the
capacitor upward at its whole tail current, so the ramp is linear. A PMOS-input continuous-time
comparator fires as the ramp crosses VTH (0.4 V). A 6-bit binary-weighted mirror sets the tail current
from IREF (5 uA), and a calibration block searches the trim code after reset, using the same ramp,
switch and comparator that GATE uses later. The comparator's delay and offset and the capacitor's
spread are therefore calibrated out.

```
                           VREF  FB (joined to RAMP outside)        VTH
                             |    |                                  |
 IREF -> trim_mirror --TAIL--> ramp_ota ---> RAMP --+--> comparator --> COMP ---+--> FLAG (masked by BUSY)
          ^    |                               |    |        ^  ^               |
          |    +---- CTAIL, CBIAS -------------|----|--------+  BUSY            |
          |    +---- BIASP, BIASC, RAIL: MOS capacitors to VDD; VREF, VTH: MIM to VSS
          |    |                        ramp_cap    ramp_switch <- GATE, START, BUSY
          |    |                         (5 pF)                                 |
          |    +-- BIASP, BIASC, RAIL --> off_timer: off_mirror -> ramp_ota -> OFFRAMP (off_cap)
          |                               ramp_switch <- inverted GATE, START, BUSY
          |                               comparator: OFFRAMP vs VTH --> OFFCOMP --+
          |                                                                       |
  TRIM[5:0], OFF_TRIM[5:0] <---------- calibration <- CLK, RST_N, GATE <----------+ COMP, OFFCOMP
                                            +-> START, BUSY, CAL_DONE, OFF_SHORT
```

The first five blocks form timer_core, which is drawn in Magic from the kit's device generators and
simulated as extracted from its layout. FB, the OTA's inverting input, leaves the core and is joined
to RAMP one level up, so that the loop bench can break the follower loop at the core's boundary. The
array also supplies the comparator's tail and bias currents (CTAIL, CBIAS).

The minimum off-time check is built the same way on a shorter scale. off_timer's second ramp runs
while GATE is low and is held at ground while GATE is high. Its source units (off_mirror) sit on the
core's BIASP, BIASC and RAIL, which leave timer_core as pins on its right edge, and it reuses the
core's ramp_ota, ramp_switch and comparator with a 212 fF MIM capacitor (off_cap). OFF_SHORT is set at
a GATE rising edge while OFFCOMP is still low, that is after a low interval shorter than 40 ns (one
CLK period), which a buck needs to refresh its bootstrap and blank its current sense. off_timer is a
schematic with estimated wire loads, simulated beside the extracted timer_core.

The switching regulator beside the watchdog steps VDD by up to 100 mV in a few nanoseconds while a
ramp runs. Every line that sets a PMOS gate against VDD (the array's BIASP, its cascode bias BIASC, the
steering rail RAIL and the comparator's pbias) carries lvt MOS capacitors to VDD, so it follows such a
step, and a narrow cascode keeps the wide drains of BIASP's NMOS sink off BIASP. VREF and VTH, which
arrive through 10 kOhm, have MIM capacitors to VSS inside the core.

The bias lines start from IREF alone as a chain (BIASC and RAIL first, then the cascode bias of BIASP's
sink, BIASP, and the comparator's tail and pbias), and settle within 2 us of VDD rising through 1.62 V.
RST_N must be held low from power-up until t_START (5 us) after that crossing. A search that ends at
code 0 or 63 has found no threshold and is repeated, and CAL_DONE stays low until one ends inside the
range.

## Results

Figures from the fresh-clone run of `.ci/run` on commit 734004d on 2026-12-25 (`make test`, which runs
`signoff run` of signoff/timer_core.toml and signoff/watchdog.toml with eight jobs), with timer_core
extracted from its layout by Magic, off_timer as a schematic with estimated wire loads, and the
synthesised logic and the benches' buffers as kit-cell transistors. timer_core ended in SIGNOFF PASS.
The watchdog configuration ended in SIGNOFF OPEN: every row that is built is met, and what failed is
the off ramp's row in the real-number model, which is not built yet and is on the pending list. The
power-up rows come from `make powerup` on the same circuit (commit b03e732, recorded in
`doc/powerup.md`), and the code rows from `make mismatch` of commit b5efd5f (`doc/mismatch.md`). The
worst value over tt, ss_cold and ff_hot is shown, with its corner. Mismatch rows use 20 fixed-seed
samples at the corners named.

| Row | Specification | Result | Corner | Netlist |
|---|---|---|---|---|
| Timeout after calibration, whole circuit at tt | 192 to 208 ns | 200.6 ns | tt | extracted core |
| Timeout after calibration | 192 to 208 ns | 198.2 to 201.4 ns | ss_cold | extracted core |
| Timeout change, 1.62 to 1.98 V at the 1.8 V code | 2 % max | 0.57 % | ff_hot | extracted core |
| Ramp slope deviation, 80 to 320 mV | 3 % max | 0.62 % | ff_hot | extracted core |
| 150 ns pulse flagged | 0 | 0 | all, and 20 samples at tt | extracted core |
| Stuck pulse flagged by | 210 ns max | 201.4 ns | ff_hot | extracted core |
| Stuck pulse flagged by, mismatch | 210 ns max | 199.4 to 201.7 ns | tt, 20 samples | extracted core |
| Lock time | 70 cycles max | 50.3 cycles | ss_cold | extracted core |
| Capacitor reset to 5 % of VTH | 20 ns max | 3.6 ns | ss_cold | extracted core |
| Supply current, locked, off-timer running | 60 uA max | 51.3 uA | tt | extracted core |
| Phase margin of the follower | 60 deg min | 90.6 deg | ss_cold | extracted core |
| Tail current at code 0 | 7.5 uA max | 7.37 uA | ff_hot | extracted core |
| Tail current at code 63 | 12.5 uA min | 15.39 uA | ss_cold | extracted core |
| Smallest trim step | above 0 nA | 120.4 nA | ss_cold | extracted core |
| Smallest trim step, mismatch | above 0 nA | 62.4 nA | tt, 20 samples | extracted core |
| Timeout change under a 100 mV VDD step in 5 ns (project row) | 1 % max | 0.85 % (0.78 % at tt, 0.63 % at ff_hot) | ss_cold | extracted core |
| Start-up: bias lines settled after VDD's 1.62 V crossing (project row) | 5 us max | 1.96 us (1.93 at ss_cold, 1.95 at tt) | ff_hot | extracted core |
| Power-up: lock after a release 5 us after the crossing (project row, `make powerup`) | 70 cycles max | 50.3 cycles | ss_cold | extracted core |
| Power-up: stuck pulse flagged after that lock (project row, `make powerup`) | 195 to 205 ns | 198.6 to 201.0 ns | ss_cold | extracted core |
| Calibrated code, mean (project rows, `make mismatch`) | 16 to 47 | 43.45 at ss_cold, 23.5 at ff_hot | 20 samples each | extracted core |
| Calibrated code, sigma (project rows, `make mismatch`) | 2.0 max | 1.23 at ss_cold, 1.19 at ff_hot | 20 samples each | extracted core |
| Off-time threshold at 1.8 V after the off search (project row) | 38 to 42 ns | 40.37 to 40.99 ns | ff_hot | extracted core, off_timer schematic |
| Off-time threshold at 1.62 to 1.98 V, lowest (project row) | 36 ns min | 40.14 ns | ss_cold | extracted core, off_timer schematic |
| Off-time threshold at 1.62 to 1.98 V, highest (project row) | 44 ns max | 41.18 ns | ff_hot | extracted core, off_timer schematic |
| Off-time threshold over supply, mismatch (project rows) | 36 to 44 ns | 39.96 to 41.28 ns | tt, 20 samples | extracted core, off_timer schematic |
| 36 ns low intervals not flagged, whole circuit (project row) | 0 | 0 of 3 | all | extracted core, off_timer schematic |
| 44 ns low intervals flagged, whole circuit (project row) | 0 | 0 of 3 | all | extracted core, off_timer schematic |
| OFF_SHORT set at the first rise after calibration, GATE low across CAL_DONE (project row) | 0 | 0 | all | extracted core, off_timer schematic |
| Phase margin of the off follower, codes 0 and 63 (project row) | 60 deg min | 83.9 deg | ff_hot | off_timer schematic |
| OFFRAMP below 20 mV after GATE rises (project row) | 10 ns max | 0.54 ns | ss_cold | off_timer schematic |
| Off ramp in the model against the transistors (project row) | 2 % max | not built | | pending |
| Core DRC (KLayout and Magic), LVS, LEF | clean, match, true | clean, match, true | | layout |
| Planted faults: weak switch, short MSB, early sample, no repeat, bias to VSS, no sink cascode, swapped pair | caught | caught by recovery, trim_monotonic, logic_bench (163 and 63 failures), ripple_step (15.3 % and 2.6 %) and LVS | | |
| Model against transistors, codes 0, 32, 63 and calibrated | 2 % max | 0.33 % | tt | model against extracted core |
| Logic bench failures | 0 | 0 | 21 cases | model and RTL in Icarus |
| Outputs unknown after reset | 0 | 0 | | synthesised netlist in Icarus |
| Setup and hold slack, slow and fast Liberty, 5 % derate | 0 ns min | 0.19 ns and 0.11 ns | slow, fast | routed logic |
| Routing violations | 0 | 0 | | routed logic |
| Untrimmed timeout (stretch) | 170 to 230 ns | 183.6 to 226.9 ns | ss_cold | extracted core |
| Drift after a 27 C calibration (stretch) | 1 % max | 0.37 % | ss_cold | extracted core |

The calibrated codes are 34 at tt, 45 at ss_cold and 24 at ff_hot, and the power-up bench's calibration
finds the same three codes. The off codes are 32 at tt, 37 at ss_cold and 30 at ff_hot, and the off
comparator's delay is 7.0 to 7.1 ns. Every bias line settles within 0.89 to 1.96 us of VDD's 1.62 V
crossing after a 0.2 us ramp from 0 V, and each is within 0.8 uV of its final value 5 us after the
crossing, so the datasheet's t_START of 5 us leaves about 3 us of margin. The start-up bench drives
timer_core alone. With off_timer's units also on BIASP, a copy of it settled in 2.20 to 2.24 us on the
schematic, and the power-up record above runs the whole watchdog. During calibration BIASC moves by at
most 4.4 mV (watchdog.biasc_step_mv, ss_cold), against 1.8 mV before the off mirror's steering drivers
joined RAIL. Under a 100 mV step the comparator's delay moves by 0.81 to 0.93 ns
(ripple_step.delay_change_ns).

The off-timer draws 15.6 to 15.9 uA with GATE high and 18.5 to 19.1 uA after a long low interval
(off recovery bench in the same CI run), against the 20 uA budgeted. Its trim range is about 40 % either side of 5 uA
(2.92 to 6.95 uA at tt, in a DC sweep of the schematic made while sizing it, not kept as a bench),
wider than the plan's 25 %, because the comparator's delay
is a fifth of the 40 ns and the ramp's parasitics move with process. The larger comparator of the
previous change moved three locked rows, as recorded before: the timeout at ss_cold, the slope error
at ff_hot, and the untrimmed stretch row, which stands at 226.9 ns against 230 ns.

A second fresh-clone run, on commit 0d5f3ed (which only tightens the off pulses bench's check of its first rise), gave the same figures and passed with 407 tests in 2268 s, using 14,845 s of CPU for the same runs, so this machine's speed varies by about a third between runs. The first run passed, with 406 tests, in 3249 s, far over the 30-minute aim. The watchdog's rows
took 2915 s and its faults 293 s. Its runs used 21,815 s of CPU: the 23 runs of the watchdog bench
12,130 s (449 to 578 s each with eight at once), the off threshold bench's 23 runs 4,948 s (153 to
291 s each), the three off pulses runs 1,672 s (534 to 588 s), the idle bench 470 s and the trim bench
850 s. The longest whole-circuit run was the off pulses bench at tt, 588 s against 15 minutes allowed. Even packed perfectly on eight cores, the rows
would take about 2,600 s. Time-step settings that would have made the whole-circuit runs cheaper
miscounted the flops (`doc/design-notes.md`), so CI stays over 30 minutes until the whole-circuit runs
or the off threshold bench get cheaper.

The block benches were also run at the crossings of the specification's ranges (`make crossings`
on the core of commit c3c71e9, recorded in `doc/crossings.md`, every row met at every crossing, the start-up
bench included). The whole watchdog with its off-timer under 20 samples at ss_cold and ff_hot, and the
code rows (`make mismatch` of commit b5efd5f, recorded in `doc/mismatch.md`), gave stuck pulses flagged
between 196.8 and 202.2 ns, no 150 ns pulse flagged, and the code rows' SIGNOFF PASS. The watchdog
bench's own codes there have a sigma of 2.14 at ss_cold and 1.46 at ff_hot, from other draws than
the supply bench's. Under a 100 mV square ripple
at 2.2 MHz, every stuck pulse of the 15 whole-circuit runs at three corners and four phases was
flagged between 196.8 and 203.4 ns, and no 150 ns pulse was flagged (`make ripple` on the core of
commit c3c71e9, recorded in `doc/ripple.md`). The crossing and ripple records, the noise estimate and
`make model-sweep` (`doc/model-sweep.md`) were made before off_timer joined the watchdog and before the
core got its bias pins. `signoff/pending`, which CI prints, lists every open item: the off ramp in the
model, the drawing of off_timer, the off search's planted fault, and the whole watchdog drawn as one
macro. The datasheet, `doc/datasheet.md`, adds the jitter estimate from `.noise` and the main curves.

## Layout

![timer_core layout](doc/plots/timer_core.png)

timer_core measures 177.2 x 274.6 um (48,652 um2). The trim array (left) holds 219 identical source
units placed common-centroid about the array's centre with a ring of dummies, and the branch cascodes
below them. The ring's lower right unit feeds the bias of BIASP's sink cascode. Under the array, the
fingers of the NMOS reference diode and of its copy into BIASP alternate in pairs about the row's
centre. The OTA pair sits common-centroid with dummies in its own n-well on TAIL, the comparator's pair
(eight fingers) and mirror (four) are interleaved ABBA with dummies, and the four MIM units form a
2 x 2 block with their top plates on RAMP. The supply-ripple capacitors sit in the strip right of the array: 4 MOS units of
10 x 10 um on BIASP and one each on BIASC and RAIL, in n-well tied to VDD, and two MIM units on VTH
above the comparator. BIASP's wiring outside the device wells runs over n-well tied to VDD, apart from
a short stub at its sink cascode's drain, so that its capacitance counts to VDD. In the extraction
BIASP has about 6 fF to VSS and the nets tied to it, against 3.3 pF to VDD in its wiring and its four
units, besides the array's own gates. BIASP, BIASC and RAIL leave the core as metal3 pins on its right
edge for the off-timer, each run on metal2 over the same VDD shield, which reaches 8.5 um past BIASP's
run. The VREF MIM unit sits below the follower. `make layout` writes
`build/layout/timer_core.gds` and its LEF, and `make picture` redraws the picture above from that GDS.

## Getting started

Two commands do all the set-up and checking on a machine with the SKY130 PDK under `$PDK_ROOT`,
Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, ngspice,
Icarus Verilog and `signoff`:

```
make        # synthesise the logic, draw timer_core, then simulate the whole watchdog at typical
make test   # the project's own tests, then the whole sign-off of both configurations
```

`make CORNER=ss_cold` runs the watchdog at another corner, and `make bench BENCH=ramp` runs one bench.
CI runs `.ci/run`, which installs pytest and calls `make test`. Longer records are make targets
outside CI: `make crossings`, `make mismatch` (which also runs the calibrated code's rows in
signoff/code_spread.toml), `make powerup` (the power-up rows in signoff/powerup.toml), `make
model-sweep` and `make ripple`, each recorded in `doc/`. `python3 scripts/datasheet_plots.py [SIGNOFF_FOLDER]` redraws the datasheet's curves from a
sign-off run's folders, and installs matplotlib if it is missing.

The user guide and electrical characteristics are in `doc/datasheet.md`.

The sign-off tool `signoff` is required. It runs the benches in `benches/` at the corners and mismatch
samples of `signoff/watchdog.limits.toml` and `signoff/timer_core.limits.toml`, checks DRC, LVS and the
LEF of the drawn core, plants the faults in `tests/faults/`, and holds every figure to the
specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | one supply for the analog core and the logic |
| GATE | input | VDD logic | high-side gate command, ignored while calibrating |
| FLAG | output | VDD logic | high while GATE has been high longer than the timeout, low while calibrating |
| VREF | input | 0.7 V | follower target of the OTA |
| VTH | input | 0.4 V | comparator threshold |
| IREF | input | 5 uA | reference current into an NMOS diode near 0.63 V |
| CLK | input | 25 MHz | calibration clock, stopped inside the block once locked |
| RST_N | input | VDD logic | asynchronous reset, released synchronously, then calibration runs; release at least t_START (5 us) after VDD rises through 1.62 V |
| CAL_DONE | output | VDD logic | high once a search locks a code inside 1 to 62; low while a search that ended at code 0 or 63 is repeated |
| TRIM5 to TRIM0 | output | VDD logic | trim code in use |
| OFF_SHORT | output | VDD logic | set at a GATE rising edge that ends a low interval shorter than the minimum off-time, cleared at one that ends a longer interval; low while calibrating, and until the first GATE falling edge after calibration |
| OFF_TRIM5 to OFF_TRIM0 | output | VDD logic | off-time trim code in use |

## Calibration

After RST_N is released, two clock cycles synchronise the reset. Six trials follow, MSB first, eight
cycles each, starting from code 32. START rises at a trial's edge 0 and opens the switch. At edge 5
the synchroniser flop samples COMP and START falls. At edge 6 the bit under trial is cleared if COMP
was high (the ramp was too fast), and the next bit is set in the same write, so the code is steady for
80 ns before the next START at edge 8. The search keeps the largest code whose ramp has not fired by
200 ns, so the timeout ends at most one LSB (128 nA, 1.1 to 1.3 % of the tail current) long. CAL_DONE
rises about 50 cycles after the release, and the logic's clock then stops.

The off-time code is searched in the same trials. START opens both switches at edge 0, a synchroniser
flop of its own samples OFFCOMP at edge 1, 40 ns later, and both codes are written at edge 6. OFFRAMP
is held from the last trial until calibration ends, so OFF_SHORT is armed only by a GATE falling edge
after CAL_DONE has risen, and the first GATE rising edge after calibration never sets it.

A search that ends at code 0 (every trial fired) or code 63 (no trial fired) has found no threshold,
for example because the bias had not settled or IREF was missing. If either search ends that way, the
logic writes the reset code to both codes at the last trial's edge 6 and searches again, so the code is steady for 80 ns and the ramp discharges
for 120 ns before the next START, as between trials. CAL_DONE stays low and BUSY high until a search
ends inside the range, which puts a lock after one repeat at edge 99. While CAL_DONE is low, you should
treat the block as not calibrated.

## Files

| Path | Content |
|---|---|
| `circuits/` | one SPICE subcircuit a block: trim_mirror, ramp_ota, ramp_switch, ramp_cap, comparator, timer_core, off_mirror, off_cap, off_timer, ontime_watchdog |
| `layout/` | one Magic Tcl script a leaf (`supply_caps.tcl` and `reference_cap.tcl` draw the ripple capacitors), `timer_core.tcl` to place and wire them, `shapes.tcl` with shared painting steps, and `leaf.tcl` to write a cell's GDS and LEF |
| `rtl/calibration.sv` | calibration logic |
| `model/timer_core.sv` | real-number model of timer_core |
| `scripts/model_bench.py`, `benches/model_timeout.sv` | the model bench: fits the model to the extracted core and compares them, tested by `tests/test_model.py` |
| `scripts/model_sweep.py` | calibration of the model over capacitance, comparator, supply and temperature |
| `benches/calibration_tb.sv`, `benches/reset_tb.sv`, `benches/off_comparator.sv`, `scripts/logic_bench.py` | the logic's self-checking bench and reset test, with a behavioural stand-in for the off comparator and cases in `tests/cases/logic/`, tested by `tests/test_logic.py` |
| `flows/calibration/`, `scripts/flow.py` | the logic's stock OpenROAD flow and the command that prints its routed slack and violations, tested by `tests/test_flow.py` |
| `scripts/synth.tcl`, `scripts/netlist.tcl` | synthesis to kit cells and the SPICE netlist in the kit's port order (written to `build/logic/`) |
| `benches/` | ngspice decks, one a bench, with three shared fixtures and the references that the timer fixture and the start-up bench share |
| `scripts/measure.py` | waveform reductions that the benches call, tested by `tests/test_measure.py` |
| `scripts/crossings.py`, `scripts/mismatch.py`, `scripts/ripple.py` | the crossing runs, the mismatch record and the supply ripple runs (`flows/crossings.toml` and `flows/ripple.toml` add their corners), tested by `tests/test_mismatch.py` and `tests/test_ripple.py` |
| `scripts/datasheet_plots.py` | the datasheet's curves, from a sign-off run |
| `scripts/layout_picture.py` | the layout picture, with KLayout's Python module |
| `signoff/` | the sign-off configurations (the core, the watchdog, the code rows run by `make mismatch` and the power-up rows run by `make powerup`), the locked limits and the pending list |
| `tests/faults/` | planted faults, each a patch that the sign-off applies to a copy |
| `doc/design_review.rst` | review findings and what covers each |
| `doc/design-notes.md` | design failures met on the way, with cause and fix |
| `doc/datasheet.md`, `doc/plots/` | the user guide and its curves |

## Status

| View | State |
|---|---|
| Schematics of every block | done |
| Layout of timer_core, DRC (KLayout and Magic) and LVS | done, clean |
| Extracted simulation at tt, ss_cold and ff_hot and 20 mismatch samples | done, every locked row met (CI run of commit 734004d) |
| Start-up bench at every corner | done, row met (CI run of commit 734004d) |
| Power-up bench at every corner | done outside CI, rows met (`make powerup` on commit b03e732, `doc/powerup.md`) |
| Repeated search after a search that ends at code 0 or 63 | done, logic bench cases and the no-repeat fault |
| Supply ripple: step bench at every corner and whole-circuit ripple record at three corners and four phases | step row met (CI run of commit 734004d); ripple record on the core of commit c3c71e9, before the off-timer, `doc/ripple.md` |
| Crossing runs at the specification's crossings | done on the core of commit c3c71e9, `doc/crossings.md` |
| Mismatch record of the watchdog at ss_cold and ff_hot, and the code rows | done on commit b5efd5f, with the off-timer, `doc/mismatch.md`; code rows met |
| CI time | 3249 s on commit 734004d and 2268 s on commit 0d5f3ed, over the 30-minute aim |
| Minimum off-time check: off_mirror, off_cap, off_timer, the off search and OFF_SHORT | schematics and logic done, every off-time row met on the extracted core with off_timer's schematic (CI run of commit 734004d) |
| Minimum off-time check: off ramp in the model, its planted fault, drawing of off_timer | not built; on the pending list |
| Synthesised logic in the transistor benches | done |
| Planted faults | weak switch, swapped pair, short MSB, early sample, no repeat, bias to VSS and no sink cascode |
| Real-number model and its bench | done |
| Logic bench, reset test and flow | done |
| Datasheet | done, `doc/datasheet.md` |
