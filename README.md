# On-time watchdog

A maximum on-time watchdog for the integrated buck regulator of a SKY130 wearable chip. It raises FLAG
when the high-side gate command (GATE) has stayed high for 200 ns, draws 27.1 uA once calibrated, and
runs from 1.62 to 1.98 V over -20 to 85 C.

The timer is a slew-limited follower ramp. While GATE is low an NMOS switch holds a 5 pF MIM capacitor
at ground. When GATE rises the switch opens, and an OTA wired as a follower to VREF (0.7 V) slews the
capacitor upward at its whole tail current, so the ramp is linear. A PMOS-input continuous-time
comparator fires as the ramp crosses VTH (0.4 V). A 6-bit mirror sets the tail current from IREF
(5 uA), and a calibration block searches the trim code after reset, using the same ramp, switch and
comparator that GATE uses later. The comparator's delay and offset and the capacitor's spread are
therefore calibrated out.

```
                 VREF            VTH
                  |               |
 IREF -> trim_mirror -TAIL-> ramp_ota -+-> RAMP -+-> comparator -> COMP -+-> FLAG (masked by BUSY)
             ^    |  BIASP, BIASC      |         |        ^              |
             |    +--------------------+---------+--------+              |
             |                         |         |                       |
             |             ramp_cap (5 pF)   ramp_switch <- GATE         |
             |                                   ^   ^                   |
             |                                START BUSY                 |
             |                                   |   |                   |
        TRIM[5:0] <------------------------ calibration <- CLK, RST_N <--+ COMP
                                                 |
                                                 +-> CAL_DONE
```

## Results

Figures from the sign-off run `signoff run signoff/watchdog.toml -j 8` that `.ci/run` made in a fresh
clone on 2026-12-23, on the schematic netlists with estimated wire loads (the core is not drawn yet) and the synthesised logic as kit-cell
transistors. The worst value over the three corners is shown, with its corner. Mismatch rows use 20
fixed-seed samples at tt.

| Row | Specification | Result | Corner | Netlist |
|---|---|---|---|---|
| Timeout after calibration, whole circuit at tt | 192 to 208 ns | 202.1 ns | tt | schematic |
| Timeout after calibration | 192 to 208 ns | 201.7 to 202.9 ns | ss_cold | schematic |
| Timeout change, 1.62 to 1.98 V at the 1.8 V code | 2 % max | 0.56 % | ss_cold | schematic |
| Ramp slope deviation, 80 to 320 mV | 3 % max | 0.13 % | ff_hot | schematic |
| 150 ns pulse flagged | 0 | 0 | all, and 20 samples | schematic |
| Stuck pulse flagged by | 210 ns max | 202.9 ns | ss_cold | schematic |
| Stuck pulse flagged by, mismatch | 210 ns max | 200.4 to 203.0 ns | tt, 20 samples | schematic |
| Lock time | 70 cycles max | 50.3 cycles | ss_cold | schematic |
| Capacitor reset to 5 % of VTH | 20 ns max | 3.5 ns | ss_cold | schematic |
| Supply current, locked | 60 uA max | 27.1 uA | tt | schematic |
| Phase margin of the follower | 60 deg min | 90.6 deg | tt | schematic |
| Tail current at code 0 | 7.5 uA max | 7.33 uA | ff_hot | schematic |
| Tail current at code 63 | 12.5 uA min | 13.49 uA | ss_cold | schematic |
| Smallest trim step | above 0 nA | 98.4 nA | ss_cold | schematic |
| Smallest trim step, mismatch | above 0 nA | 33.3 nA | tt, 20 samples | schematic |
| Model against transistors | 2 % max | not built | | |
| Logic bench, reset test, slack, routing | | not built | | |
| Untrimmed timeout (stretch) | 170 to 230 ns | 183.5 to 231.5 ns, missed | ss_cold | schematic |
| Drift after a 27 C calibration (stretch) | 1 % max | 0.51 % | ss_cold | schematic |

The calibrated codes are 35 at tt, 48 at ss_cold and 23 at ff_hot. The supply bench's own search at
1.8 V finds the same codes. The idle row is judged at tt only. Run by hand with `signoff sim` on the
same day, the idle bench gave 27.0 uA at ss_cold and 27.6 uA at ff_hot. One watchdog run took 114 s
on one thread at ss_cold. Every open item is listed in `signoff/pending`, which CI prints. The CI run in
a fresh clone took 452 s on 8 cores.

## Getting started

Two commands do all the set-up and checking on a machine with the SKY130 PDK under `$PDK_ROOT`,
Yosys, OpenROAD, ngspice and `signoff`:

```
make        # synthesise the logic, then simulate the whole watchdog at typical
make test   # the project's own tests, then the whole sign-off
```

`make CORNER=ss_cold` runs the watchdog at another corner, and `make bench BENCH=ramp` runs one bench.
CI runs `.ci/run`, which installs pytest and calls `make test`.

The sign-off tool `signoff` is required. It runs the benches in `benches/` at the corners and mismatch
samples of `signoff/watchdog.limits.toml` and holds every figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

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
| RST_N | input | VDD logic | asynchronous reset, released synchronously, then calibration runs |
| CAL_DONE | output | VDD logic | high once the code is locked |
| TRIM5 to TRIM0 | output | VDD logic | trim code in use |

## Calibration

After RST_N is released, two clock cycles synchronise the reset. Six trials follow, MSB first, eight
cycles each, starting from code 32. START rises at a trial's edge 0 and opens the switch. At edge 5
the synchroniser flop samples COMP and START falls. At edge 6 the bit under trial is cleared if COMP
was high (the ramp was too fast), and the next bit is set in the same write, so the code is steady for
80 ns before the next START at edge 8. The search keeps the largest code whose ramp has not fired by
200 ns, so the timeout ends at most one LSB (about 1 %) long. CAL_DONE rises about 50 cycles after the
release, and the logic's clock then stops.

## Files

| Path | Content |
|---|---|
| `circuits/` | one SPICE subcircuit a block: trim_mirror, ramp_ota, ramp_switch, ramp_cap, comparator, timer_core, ontime_watchdog |
| `rtl/calibration.sv` | calibration logic |
| `scripts/synth.tcl`, `scripts/netlist.tcl` | synthesis to kit cells and the SPICE netlist in the kit's port order (written to `build/logic/`) |
| `benches/` | ngspice decks, one a bench, with two shared fixtures |
| `scripts/measure.py` | waveform reductions that the benches call, tested by `tests/test_measure.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/design_review.rst` | review findings and what covers each |
| `doc/design-notes.md` | design failures met on the way, with cause and fix |

## Status

| View | State |
|---|---|
| Schematics of every block | done |
| Schematic simulation at tt, ss_cold and ff_hot and 20 mismatch samples | done, every transistor row met |
| Synthesised logic in the transistor benches | done |
| Real-number model | not started |
| Logic bench, reset test and flow | not started |
| Layout, extraction, DRC and LVS of timer_core | not started |
| Planted faults | not started |
