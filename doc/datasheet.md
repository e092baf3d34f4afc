# On-time watchdog datasheet

The on-time watchdog raises FLAG when the high-side gate command of a buck regulator (GATE) has stayed
high for 200 ns, and OFF_SHORT when GATE's last low interval was shorter than 40 ns. It is built for
the integrated buck regulator of a SKY130 wearable chip, draws about 51 uA once calibrated, and runs from 1.62 V to 1.98 V over -20 C to 85 C. It can share VDD with the
regulator it guards, ripple included, without a filter. Hold RST_N low for t_START (5 us) after VDD
rises through 1.62 V.

While GATE is low, an NMOS switch holds a 5 pF MIM capacitor at ground. When GATE rises the switch
opens, and an OTA follower to VREF slews the capacitor upward at its whole tail current. A comparator
fires when the ramp crosses VTH, and FLAG follows it. The tail current comes from a 6-bit trimmed
mirror of IREF. After reset, the calibration logic searches the trim code with the same switch, ramp
and comparator that GATE uses later, so the capacitor's spread and the comparator's delay and offset
are calibrated out. You get a timeout of 200 ns within 4 % at every process, supply and temperature
corner, once the search has run.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V | one supply for the analog core and the logic |
| GATE | input | VDD logic | high-side gate command. Ignored while BUSY is high |
| FLAG | output | VDD logic | high once GATE has been high for longer than the timeout. Low while calibrating |
| VREF | input | 0.7 V | follower target of the OTA, from a reference with up to 10 kOhm of source resistance |
| VTH | input | 0.4 V | comparator threshold, from a reference with up to 10 kOhm of source resistance |
| IREF | input | 5 uA | reference current, sourced into an NMOS diode that sits near 0.63 V |
| CLK | input | 25 MHz | calibration clock. The block stops it internally once locked |
| RST_N | input | VDD logic | asynchronous reset, released synchronously. Calibration runs after its release, which must come at least t_START after VDD rises through 1.62 V |
| CAL_DONE | output | VDD logic | high once a search has locked a code inside 1 to 62. Low while a search that ended at code 0 or 63 is repeated |
| TRIM5 to TRIM0 | output | VDD logic | trim code in use, for readback |
| OFF_SHORT | output | VDD logic | set at a GATE rising edge that ends a low interval shorter than the minimum off-time, cleared at one that ends a longer interval. Low while calibrating, and until the first GATE falling edge after CAL_DONE |
| OFF_TRIM5 to OFF_TRIM0 | output | VDD logic | off-time trim code in use, for readback |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| VREF | | 0.7 | | V |
| VTH | | 0.4 | | V |
| IREF | | 5 | | uA |
| CLK frequency | | 25 | | MHz |
| GATE and CLK edges | | 1 | | ns |

The timeout scales with VTH over IREF and with the clock period, because the calibration sets the
ramp to take five clock periods to reach VTH. Keep VREF at least 0.25 V above VTH, so that the ramp
is still slewing when it crosses the threshold.

## Power-up and reset

Hold RST_N low from power-up. The bias lines of the trim array and the comparator start from IREF
alone and settle while RST_N is low, so release RST_N, with CLK running, no sooner than t_START after
VDD rises through 1.62 V:

| Parameter | Conditions | Min | Unit |
|---|---|---|---|
| t_START, VDD's 1.62 V crossing to RST_N's release | VDD from 0 V to 1.62 V to 1.98 V in 0.2 us or slower | 5 | us |
| VDD ramp, 0 V to the operating supply | | 0.2 | us |

The references (VREF, VTH, IREF) must be present from the start of that interval. If VDD falls below
1.62 V while the block runs, assert RST_N and release it again t_START after VDD has come back through
1.62 V, because the bias lines and the code can't be trusted after a brown-out. A release during the
calibration restarts it from the reset code. Only the 0.2 us ramp from 0 V has been simulated. Slower
ramps, and brown-outs, have not been benched.

The lines settle as a chain. BIASC and RAIL are pulled down first by their IREF copies, then the
cascode bias of BIASP's sink, BIASP itself, and the comparator's tail and pbias. The start-up bench
(timer_core alone, code 32, BUSY high) finds every line inside its band 1.93 to 1.96 us after the 1.62 V
crossing: VDD - BIASP within 0.1 mV of its final value, and BIASC, RAIL and pbias within 5 mV. The
power-up bench (the whole watchdog) releases RST_N 5.0 us after the crossing and then locks in 50.3
cycles on the same codes as a steady supply (34, 45 and 24), and flags a stuck gate after 198.6 to
201.0 ns (`make powerup` on commit b03e732).

![Bias lines after power-up](plots/startup.png)

## Calibration

Release RST_N with CLK running, once the supply and the references have settled. The logic
synchronises the release in two clock cycles and then runs six trials, MSB first, starting from code
32. Each trial takes eight cycles:

```
edge        0   1   2   3   4   5   6   7   8
CLK       _|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_|^|_
START     _|^^^^^^^^^^^^^^^^^^^|_______________|^^^^
RAMP      _/      (slewing)     \_____(reset)____/
COMP      ______________?????___________________
sample                         ^ COMP sampled
TRIM      ==== code under trial ====X=== next code ===
                                    ^ bit cleared if COMP was high, next bit set
```

START opens the switch at edge 0, so the ramp runs from the same switch as a GATE pulse. At edge 5,
200 ns later, a synchroniser flop samples COMP and START falls. At edge 6 the trim register takes
that flop's output. If COMP was high the ramp was too fast, so the bit under trial is cleared, and the
next bit is set in the same write. The code then stays steady for 80 ns before the next START at
edge 8. The search keeps the largest code whose ramp has not fired by 200 ns, so the timeout ends up
at most one LSB (about 1.3 % of the tail current) above 200 ns.

CAL_DONE rises 51 cycles after the release and the logic's clock stops. BUSY is high from reset until
CAL_DONE, and while it is high GATE is ignored and FLAG is held low.

A search that ends at code 0 (every trial fired) or at code 63 (no trial fired) has found no threshold,
for example because RST_N was released before the bias had settled, IREF is missing or the part lies
outside the trim range. The logic then writes the reset code and searches again, with the same 80 ns
of steady code and discharge before the next START, and CAL_DONE stays low until a search ends inside
1 to 62. A lock after one repeat comes 99 cycles after the release. While CAL_DONE is low the block is
not calibrated and FLAG is held low, so your system must not rely on the watchdog then, and a CAL_DONE
still low well after 51 cycles points at a missing reference or a part outside its range. To calibrate again, for example
after a large change of temperature, pulse RST_N low. Trim code 0 gives the lowest current and the
longest timeout.

![Calibration at tt](plots/calibration.png)

## Minimum off-time check

A second, smaller ramp runs while GATE is low and is held at ground while GATE is high. At each GATE
rising edge, OFF_SHORT takes the inverse of the off comparator's output, so it is set when the low
interval that just ended was shorter than the threshold (40 ns, one CLK period) and cleared when it was
longer. The threshold is calibrated in the same six trials as the timeout: START opens both ramps at
edge 0, the off comparator is sampled at edge 1, 40 ns later, and both codes are written at edge 6.
If either search ends at code 0 or 63, both are repeated.

OFF_SHORT is low while CAL_DONE is low. The off ramp is held from the last trial until CAL_DONE rises,
so OFF_SHORT is armed only by the first GATE falling edge after CAL_DONE, and a GATE that is low across
CAL_DONE and rises soon after it never sets OFF_SHORT. The off-timer's current sources share the main
array's bias lines, so it needs no bias of its own. Its figures are in the table below. They come from
the extracted timer_core with off_timer as a schematic with estimated wire loads, because off_timer is
not drawn yet.

## Electrical characteristics

Figures come from the runs named in the last column:

- sign-off: `signoff run` of signoff/timer_core.toml and signoff/watchdog.toml in the fresh-clone CI run
  of commit 734004d on 2026-12-25, at tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C, slow resistors and
  capacitors) and ff_hot (1.98 V, 85 C, fast resistors and capacitors). Mismatch figures use 20 fixed-seed samples at tt.
- power-up: `make powerup` on commit b03e732, the same circuit, recorded in `doc/powerup.md`.
- ripple: `make ripple` on the core of commit c3c71e9, recorded in `doc/ripple.md`.
- noise: `signoff sim signoff/watchdog.toml noise --corner tt,ss_cold,ff_hot --samples 0` on the core
  of commit c3c71e9. The sign-off leaves this bench out, because no row uses it.
- mismatch: `make mismatch` on commit b5efd5f, 20 fixed-seed samples at ss_cold and at ff_hot,
  recorded in `doc/mismatch.md`, with the calibrated code's rows of signoff/code_spread.toml.

Extracted means timer_core as extracted from its layout by Magic, with the synthesised logic and the
testbench's drivers as kit-cell transistors. Model means the real-number SystemVerilog model.

| Parameter | Conditions | Min | Typ | Max | Unit | Source, run |
|---|---|---|---|---|---|---|
| Timeout after calibration | stuck GATE, corners | 198.2 | 200.6 | 201.4 | ns | extracted, sign-off |
| Timeout after calibration | 20 samples at tt | 199.4 | | 201.7 | ns | extracted, sign-off |
| Timeout after calibration | 20 samples each at ss_cold and ff_hot | 196.8 | | 202.2 | ns | extracted, mismatch |
| Timeout change over supply | 1.62 V to 1.98 V at the 1.8 V code | 0.44 | 0.44 | 0.57 | % | extracted, sign-off |
| Timeout change under a supply step | 100 mV in 5 ns, anywhere in the ramp | 0.63 | 0.78 | 0.85 | % | extracted, sign-off |
| Comparator delay change under a supply step | same steps | 0.81 | 0.83 | 0.93 | ns | extracted, sign-off |
| Timeout under supply ripple | 100 mV square at 2.2 MHz, 5 ns edges, four phases, corners, before the off-timer | 196.8 | | 203.4 | ns | extracted, ripple |
| Timeout drift | -20 C to 85 C at the 27 C code | 0.14 | 0.32 | 0.37 | % | extracted, sign-off |
| Untrimmed timeout | reset code 32 | 183.6 | 204.8 | 226.9 | ns | extracted, sign-off |
| Flags on a 150 ns GATE pulse | corners and 20 samples at tt | | 0 | 0 | flags | extracted, sign-off |
| Ramp slope deviation | 80 mV to 320 mV, codes 0 and 63 | 0.06 | | 0.62 | % | extracted, sign-off |
| RAMP reset time | to 5 % of VTH after GATE falls | 2.5 | | 3.6 | ns | extracted, sign-off |
| Lock time | RST_N release to CAL_DONE | 50.3 | 50.3 | 50.3 | cycles | extracted, sign-off |
| Calibrated code | corners | 24 | 34 | 45 | | extracted, sign-off |
| Calibrated code, mean and sigma | 20 samples at ss_cold | | 43.45, 1.23 | | | extracted, mismatch |
| Calibrated code, mean and sigma | 20 samples at ff_hot | | 23.5, 1.19 | | | extracted, mismatch |
| Tail current | code 0 | 7.33 | 7.35 | 7.37 | uA | extracted, sign-off |
| Tail current | code 63 | 15.39 | 15.40 | 15.41 | uA | extracted, sign-off |
| Trim step | smallest over the codes, corners | 120.4 | | 123.7 | nA | extracted, sign-off |
| Trim step | smallest over the codes, 20 samples at tt | 62.4 | | | nA | extracted, sign-off |
| LSB current | code 1 less code 0 (model bench) | 128.3 | 128.5 | 129.0 | nA | extracted, sign-off |
| Effective ramp capacitance | codes 16 and 48 (model bench) | 4.91 | 5.48 | 6.09 | pF | extracted, sign-off |
| Comparator delay on the ramp | from the VTH crossing, at the corner's own code (ripple step bench) | 12.1 | 12.8 | 13.0 | ns | extracted, sign-off |
| Phase margin of the follower | codes 0 and 63 | 90.6 | | 92.5 | deg | extracted, sign-off |
| Supply current | tt, locked, GATE low | | 51.3 | | uA | extracted, sign-off |
| Off-timer supply current | GATE high, corners | 15.6 | 15.6 | 15.9 | uA | off_timer schematic, sign-off (off recovery bench) |
| Off-timer supply current | GATE low for long, corners | 18.5 | 18.7 | 19.1 | uA | off_timer schematic, sign-off (off recovery bench) |
| Bias settling after power-up | 0.2 us ramp from 0 V, from VDD's 1.62 V crossing, timer_core alone | 1.93 | 1.95 | 1.96 | us | extracted, sign-off (start-up bench) |
| Lock after power-up | RST_N released 5 us after the crossing | 50.3 | 50.3 | 50.3 | cycles | extracted, power-up |
| Timeout after power-up | stuck GATE after that lock, corners | 198.6 | 200.5 | 201.0 | ns | extracted, power-up |
| Off-time threshold | after the off search at 1.8 V, corners | 40.37 | 40.70 | 40.99 | ns | extracted, sign-off (off threshold bench) |
| Off-time threshold | 1.62 V to 1.98 V at the 1.8 V code, corners | 40.14 | | 41.18 | ns | extracted, sign-off (off threshold bench) |
| Off-time threshold | 1.62 V to 1.98 V, 20 samples at tt | 39.96 | | 41.28 | ns | extracted, sign-off (off threshold bench) |
| Off comparator delay | from the VTH crossing, at the off code | 7.02 | 7.12 | 7.12 | ns | extracted, sign-off (off threshold bench) |
| Calibrated off code | corners | 30 | 32 | 37 | | extracted, sign-off (off threshold bench) |
| 36 ns low intervals not flagged | whole watchdog, three of each, corners | | 0 | 0 | | extracted, sign-off (off pulses bench) |
| 44 ns low intervals flagged | same runs | | 0 | 0 | | extracted, sign-off (off pulses bench) |
| OFF_SHORT at the first rise after calibration | GATE low across CAL_DONE, rising 20 ns after it | | low | low | | extracted, sign-off (off pulses bench) |
| Phase margin of the off follower | codes 0 and 63 | 83.9 | 84.3 | 84.4 | deg | off_timer schematic, sign-off |
| OFFRAMP reset time | to 20 mV after GATE rises | 0.34 | 0.40 | 0.54 | ns | off_timer schematic, sign-off |
| Timeout jitter, estimate | rms, 1 kHz to 10 GHz, reset code | 122 | 127 | 133 | ps | extracted, noise |
| Model against transistors | codes 0, 32, 63 and the calibrated code | 0.14 | 0.33 | 0.33 | % | model and extracted, sign-off |
| Lock time of the logic | around the model, cases that lock in one search | 51 | 51 | 51 | cycles | model, sign-off (logic bench) |
| Lock time of the logic after one repeat | around the model, late bias case | 99 | 99 | 99 | cycles | model, sign-off (logic bench) |
| Setup slack of the routed logic | slow and fast Liberty, 5 % derate | 0.19 | | | ns | routed logic, sign-off |
| Hold slack of the routed logic | slow and fast Liberty, 5 % derate | 0.11 | | | ns | routed logic, sign-off |

Typical is the tt value. Min and max are taken over the three corners, or over the samples named.

### Curves

Tail current over the 64 codes, with RAMP held at 0.2 V (trim bench, sign-off):

![Tail current](plots/tail_current.png)

Timeout at the calibrated code against supply and temperature (supply and drift benches, sign-off). Each
corner is calibrated at 1.8 V and 27 C, then held at that code:

![Timeout against supply and temperature](plots/timeout_conditions.png)

RAMP, COMP and FLAG through the first stuck pulse after calibration (watchdog bench, sign-off):

![Stuck pulse](plots/stuck_pulse.png)

## Timeout jitter

ngspice has no periodic noise analysis and its devices are silent in a transient run, so the jitter
is an estimate from `.noise` (the noise bench, `benches/noise.sp`). With RAMP and FB held at the
comparator's trip point by a source, two small-signal noise runs are made at the reset code. The
first gives the current noise of the ramp, which is the tail current steered through the slewing OTA.
Integrated on the capacitor over a 200 ns window, that noise gives a charge, and the charge over the
tail current gives a time. The second gives the comparator's output noise at its gain node, divided
by the gain from RAMP to that node. That input noise over the ramp's slope at VTH (0.4 V in 200 ns)
gives a time too. The two add in quadrature. Noise below 1 kHz is left out, because it is a slow drift
of the timeout rather than jitter from one pulse to the next.

| Corner | Ramp current noise (ps rms) | Comparator input noise (uV rms) | Comparator (ps rms) | Jitter estimate (ps rms) |
|---|---|---|---|---|
| tt | 122 | 68 | 34 | 127 |
| ss_cold | 119 | 54 | 27 | 122 |
| ff_hot | 126 | 84 | 42 | 133 |

These figures come from the noise run. The estimate is below 0.1 % of the 200 ns timeout at every
corner.

## Supply ripple

The regulator that the watchdog guards switches beside it, so VDD carries a ripple with edges of a few
nanoseconds, and those edges land while a ramp runs. Each PMOS source unit of the trim array sets its
current from its source-gate voltage, so the gate line BIASP must follow VDD through a fast step, or
the ramp current jumps by about 1 % for each millivolt of lag. BIASP, the cascode bias BIASC, the
steering rail RAIL and the comparator's pbias therefore carry lvt MOS capacitors to VDD, and VREF and
VTH have MIM capacitors to VSS inside the core. BIASP's capacitance to VSS is kept to about 6 fF in the
extraction, against about 3.3 pF of wiring and MOS units to VDD besides the array's own gates: a narrow
cascode keeps the wide drains of its 5 uA NMOS sink off BIASP, and its wiring runs over n-well tied to
VDD. You can supply the watchdog from the regulator's own VDD, with no filter.

The ripple step bench runs a stuck pulse at the code of its own search, once on a steady supply and
once for each 100 mV step of VDD in 5 ns, at 0, 50, 100 and 150 ns into the ramp and every 5 ns from
170 ns to 200 ns, where the comparator decides. The step goes up from 1.62 V at ss_cold, down from
1.98 V at ff_hot, and both ways from 1.8 V at tt.

| Corner | Code | Steady timeout (ns) | Largest change | Comparator delay change (ns) |
|---|---|---|---|---|
| tt | 34 | 200.5 | 0.78 % | 0.83 |
| ss_cold | 44 | 201.1 | 0.85 % | 0.81 |
| ff_hot | 24 | 201.0 | 0.63 % | 0.93 |

These figures come from the sign-off run. Before the ripple capacitors were added, the same bench gave
2.96 %, 3.32 % and 2.62 %, and with the narrow cascode left out of the present core it gives 1.9 to
2.6 % (the no_sink_cascode fault in the same run).

![Timeout under a supply step](plots/supply_steps.png)

The whole watchdog, before the off-timer joined it, was also run under a 100 mV square ripple at
2.2 MHz with 5 ns edges (the ripple record), from reset onward, so the calibration runs under the ripple too, at four phases of the ripple
at each corner. The ripple runs from 1.75 V to 1.85 V at tt, from 1.62 V to 1.72 V at ss_cold and from
1.88 V to 1.98 V at ff_hot. Every stuck pulse was flagged between 196.8 ns and 203.4 ns, and no 150 ns
pulse was flagged. At tt three phases and at ss_cold two phases of the ripple moved the calibrated code
by one, which accounts for most of the 1.5 % and 2.0 % that those runs differ from a steady supply. At
ff_hot the code held and the runs differ by at most 0.5 %.

## Layout

![timer_core layout](plots/timer_core.png)

timer_core measures 177.2 um by 274.6 um. The trim array holds 219 identical source units in a
common-centroid pattern with dummies, the OTA and comparator pairs are interleaved with dummies, and
the four MIM units form a 2 x 2 block with their top plates on RAMP. The supply-ripple MOS capacitors
sit in the strip right of the array (four on BIASP, one each on BIASC and RAIL), with the VTH MIM units
above the comparator and the VREF unit below the follower. BIASP's wiring outside the device wells runs
over n-well tied to VDD. BIASP, BIASC and RAIL leave the core as metal3 pins on its right edge, where
the off-timer connects.
