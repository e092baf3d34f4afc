Design review
=============

The plan was reviewed before any circuit was built, by reading the requirements, the plan and the kit's
model files and by calculation. A second set of cases was raised later against the plan and the
specification. Each row below gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. Status says whether that test or run exists yet.
Rows 21 and 22 came later, from the model bench's fits and from the supply ripple runs, and row 23
from the review of the supply ripple fix. Rows 24 to 30 came from power-up runs of the extracted core
after that fix and from the review of the start-up plan that followed. Rows 31 to 33 come from the
review of the minimum off-time plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A trim register written at edge 6 from a second synchroniser stage sees COMP as it was at edge 4,
       so the search settles on a 160 ns ramp and every corner misses 192 to 208 ns.
     - blocks timeout
     - The trim register takes the first synchroniser flop (``sample``) at edge 6, 40 ns after it
       sampled COMP at edge 5 (``rtl/calibration.sv``).
     - rows function_typ and timeout (watchdog bench at every corner); the logic bench's check of the
       final code against the model's boundary code, and its check of the write at edge 6
     - run. A copy of the RTL that decides from a second stage gave 53 failures of the logic bench
       (trim_write and final_code) in a run outside CI
   * - 2
     - A bit switched on with START moves charge onto BIASP and BIASC, so a trial ramp runs slow and the
       search lands 1 to 3 codes off, which a GATE ramp never sees.
     - risks timeout, stuck_pulse
     - Every branch of ``trim_mirror`` conducts at every code and a cascode pair steers it to TAIL or
       VSS. The next bit is written at edge 6 and START rises at edge 8, after 80 ns at a steady code.
     - rows timeout, stuck_pulse, stuck_pulse_mismatch; trim_code of the watchdog bench against
       code_1v8 of the supply bench, where a gap of more than one code is a finding
     - run
   * - 3
     - TAIL and RAMP parasitics (about 0.3 pF) take ramp current, so a model whose C is the MIM alone runs
       4 to 6 % fast against a 2 % row.
     - blocks model
     - The model bench takes the effective capacitance as tail current times time over voltage of
       extracted timer_core ramps at codes 16 and 48, at the same corner. It comes to 5.45 pF at tt,
       6.07 pF at ss_cold and 4.86 pF at ff_hot. TAIL and RAMP parasitics are in the trim range.
     - row model at every corner
     - run
   * - 4
     - IREF at VDD less a PMOS diode drop let the bench's 10 MOhm draw 36 nA more at 1.98 V than at
       1.62 V (0.7 % of the timeout).
     - risks supply, trim_low
     - IREF feeds a self-cascoded NMOS diode near 0.63 V at any supply, and a cascoded NMOS mirror
       feeds the PMOS reference.
     - rows supply and trim_low at every corner
     - run
   * - 5
     - ``trim_mirror`` had no VSS port, which its bias and steering need.
     - blocks trim_mirror
     - VSS added.
     - trim bench
     - run
   * - 6
     - A figure taken from a crossing that never comes voids the run, so a planted fault crashes
       instead of failing its row, and a crossing-based count fails every good run.
     - blocks faults
     - Every figure prints a number. A time that never comes prints its window's end (flag_ns 400,
       reset_ns 100, lock_cycles 200), a count comes from its signal's peak, and a loop that never
       falls through unity prints a phase margin of 0.
     - ``tests/test_measure.py``, with no-crossing cases for each such figure; the weak-switch fault
     - tests run; weak_switch fails spec:recovery in the sign-off run
   * - 7
     - A pfet_01v8 comparator pair needs 1.55 V of common source at ss_cold, which leaves its tail 0.07 V
       at 1.62 V.
     - blocks timeout at ss_cold
     - The comparator pair is pfet_01v8_lvt, whose common source sits near 1.06 V at the threshold
       crossing at ss_cold.
     - rows timeout and supply at ss_cold; crossing runs at slow and cold and at fast and hot with low
       supply
     - run; crossings recorded in ``doc/crossings.md``
   * - 8
     - At ss_cold TAIL sits near 1.26 V at the threshold and 1.54 V settled, leaving the cascoded tail
       little room.
     - costs margin on slope and stability
     - OTA pair W/L = 40 (W 40 um, L 1 um) in weak inversion. TAIL is 1.11 V at the crossing and
       1.37 V settled at ss_cold.
     - rows slope and stability at ss_cold
     - run
   * - 9
     - Code 63 gave 12.8 uA with an ideal ratio, while ss_cold needs about 12.35 uA, and branches at a
       lower drain voltage than the diode lose 3 to 6 %, so the search could pin at 63.
     - risks trim_high, timeout at ss_cold
     - Cascoded reference diode, range 7.3 to 15.4 uA (39-unit reference, 58-unit fixed branch). The
       watchdog bench prints trim_code.
     - rows trim_low and trim_high; trim_code at least four codes from either end
     - run
   * - 10
     - The logic draws 15 to 17 uA at 25 MHz once locked, against 8 uA budgeted.
     - costs margin on idle_current
     - The logic's clock is gated by ``sky130_fd_sc_hd__dlclkp_1`` once CAL_DONE rises, and a new
       reset clears the enable.
     - row idle_current
     - run
   * - 11
     - Pair leakage is 0.35 % of slope at ff_hot, recovery is 8 to 10 ns at ss_cold, and whole-circuit
       runs cost CPU time.
     - costs margin
     - Budgets corrected. The watchdog bench was held near 2 minutes a run, and 2 min 27 s once the
       core was extracted. It later took 285 s alone, so it has a 10 minute allowance.
     - rows slope and recovery; the CI time that ``.ci/run`` prints
     - run
   * - 12
     - The model row compares the model with the very runs that its parameters are fitted to, so a
       wrong capacitance, leakage, start voltage or delay is absorbed by the fit.
     - blocks model
     - The model bench fits the capacitance, start voltage, offset and delay once a corner at codes 16
       and 48, then compares with timer_core at codes 0, 32, 63 and the model's own calibrated code
       without refitting.
     - row model; ``tests/test_model.py``
     - run
   * - 13
     - After a 1 us stuck pulse at ss_cold, units in triode could pull BIASP as they saturate again, so
       a second pulse 20 ns later would be flagged near 180 ns.
     - risks timeout
     - The L = 1 um lvt pair settles TAIL at 1.37 V at ss_cold, so the units stay out of deep triode.
       The watchdog bench follows a 1 us stuck pulse with 20 ns low and a second stuck pulse, and
       flag_ns is whichever of the two is farther from 200 ns.
     - rows timeout, stuck_pulse and their mismatch rows
     - run
   * - 14
     - Once the core is drawn, every bench simulates its extraction. A short-MSB patch to the circuit
       alone leaves 32 MSB units in the extraction, so the fault goes uncaught, and the model's one
       printed figure does not move with it.
     - blocks faults
     - A circuit fault patches the circuit and the layout script alike, and its build remakes the
       layout. The model bench prints its fitted currents beside its figure.
     - faults weak_switch and short_msb; the model bench's printed currents
     - run. The sign-off's short_msb fault failed trim_monotonic with -1918 to -1920 nA over the
       corners. With the same patch applied to a copy outside CI, the model bench's i_bit5_ua fell from
       4.082 to 2.041 at tt
   * - 15
     - Per-bit currents taken from runs of ``trim_mirror`` can't load once ``timer_core`` is the listed,
       drawn cell, and would come from another view than the one compared.
     - blocks model
     - The model bench lists only ``timer_core`` and takes the fixed and per-bit currents from it, with
       RAMP and FB held at 0.2 V and GATE high, at code 0 and at each single bit.
     - row model at every corner
     - run
   * - 16
     - The steering inverters swung the cascode gates between VDD and BIASC, so each code write lifted
       BIASC from 0.42 V to 0.50 V at ss_cold for about 100 ns and left the MSB sources 0.12 V.
     - costs margin, may risk timeout
     - The drivers run from a rail of their own (RAIL, 2 uA and 1.7 pF, about 50 mV below BIASC), so
       BIASC carries no switched load and the steered sources keep 0.22 V at ss_cold.
     - watchdog.biasc_step_mv, printed beside trim_code at every corner; trim_code against
       supply.code_1v8
     - run
   * - 17
     - The calibrated code spread with a sigma of 3.5 to 3.9 codes, so the ss_cold mean plus four sigma
       lay past code 63. On the changed circuit it was 5.95 codes at ss_cold, mostly the comparator's
       offset.
     - risks timeout at ss_cold under mismatch
     - The comparator pair and mirror were lengthened, which halves the offset, and the range was
       centred with a 46-unit reference and a 68-unit fixed branch.
     - rows code_mean_ss_cold, code_sigma_ss_cold, code_mean_ff_hot and code_sigma_ff_hot
     - run
   * - 18
     - At ss_cold under 20 samples the stuck pulse was flagged at up to 205.4 ns, 2.6 ns from 208 ns.
     - risks timeout under mismatch at ss_cold
     - Record the watchdog at ss_cold and ff_hot under 20 samples on the extracted core, and reduce the
       skew between the calibration path and the GATE path where a sample comes within 2 ns of a limit.
       On the extracted core every sample was flagged between 198.5 ns and 203.9 ns, at least 4 ns
       from either limit, so the skew was left as it is.
     - ``make mismatch`` and ``doc/mismatch.md``
     - run
   * - 19
     - A loop bench that breaks the follower between two leaf instances can't work inside one
       extracted netlist.
     - blocks stability on the extracted core
     - ``timer_core`` brings out FB, the OTA's inverting input, joined to RAMP in
       ``ontime_watchdog``, and the loop bench puts its Tian probe between RAMP and FB.
     - row stability on the extracted core
     - run
   * - 20
     - The comparator's current sources were L = 4 trim units placed in the comparator, away from the
       array whose reference they copy, and carried BIASP and BIASC across the core.
     - costs matching and wiring
     - The comparator's 70 units sit in the trim array's outer positions, and the array sends the
       comparator two currents (CTAIL, CBIAS) in place of two bias voltages.
     - LVS of ``timer_core``; the watchdog bench at every corner
     - run
   * - 21
     - The comparator's delay from the 0.4 V crossing to COMP falls with the ramp's slope (12.6 ns at
       code 16 and 11.3 ns at code 48 at tt), so a model with one delay would be about 1 % off at code
       63.
     - costs margin on model
     - The model's delay is DELAY + V_OFFSET / slope, a line through the two fitted codes.
     - row model at every corner
     - run
   * - 22
     - A buck regulator puts a square ripple on VDD. With 100 mV at 2.2 MHz and 5 ns edges, the stuck
       pulse was flagged between 195.9 ns and 208.1 ns at tt and ss_cold, up to 3.2 % from the same
       pulse on a steady supply. A single 100 mV step in 5 ns moved the timeout by up to 3.3 %.
     - risks the 4 % window beside a switching regulator
     - BIASP lagged a fast VDD step by 4.5 % of it, because its NMOS sink's drains held it to VSS. The
       sink now carries 1 uA through two units, and 25 lvt MOS capacitors (about 20 pF) tie BIASP to
       VDD. BIASC, RAIL and the comparator's pbias get MOS capacitors to VDD too, and VREF and VTH MIM
       units to VSS. A 100 mV step now moves the timeout by at most 0.72 % (ss_cold), and every ripple
       run flags the stuck pulse between 196.3 ns and 202.1 ns (sign-off run and ``make ripple`` of
       commit d8feb56). The start-up fix of row 24 later replaced the 1 uA sink and 21 of the 25
       capacitors with a cascoded 5 uA sink. On the core of commit c3c71e9 the ripple record flags
       every stuck pulse between 196.8 ns and 203.4 ns.
     - row ripple_step at every corner; fault bias_to_vss; ``make ripple`` and ``doc/ripple.md``
     - run
   * - 23
     - The ripple fix first listed CBIAS among the lines to tie to VDD. CBIAS is an NMOS mirror's gate, so a
       capacitor to VDD there would multiply the comparator's load current for a microsecond after a step.
       The steps also ended 33 ns before the crossing, so the comparator's share was never tested, and a
       cut-off input device couples VDD into VTH through 10 kOhm (about 4 mV during a 5 ns edge).
     - risks the ripple row
     - CBIAS stays on VSS. The comparator's own pbias, the gate of its gain-stage load, gets two 25 um2
       lvt MOS capacitors to VDD, and VTH (two MIM units) and VREF (one) are held to VSS inside the core.
       The ripple step bench steps every 5 ns from 170 ns to 200 ns and prints the comparator's delay
       change beside the timeout's, 0.20 to 0.39 ns over the corners against 0.5 ns budgeted (sign-off
       run of commit d8feb56).
     - row ripple_step at every corner, with ripple_step.delay_change_ns; ``make ripple``
     - run
   * - 24
     - VDD ramped from 0 in 2 us and RST_N released 0.5 us later: every corner calibrated to code 63,
       CAL_DONE rose, and a stuck gate was not flagged within 400 ns. About 20 pF of ripple capacitance
       on BIASP was slewed by a 1 uA sink and settled with a time constant near 1.3 us.
     - breaks the function at a start-up that releases reset soon after the supply
     - A start-up time t_START of 5 us from VDD's 1.62 V crossing, stated in the datasheet. BIASP's
       capacitance to VSS is cut by a narrow cascode at its sink's drain and an n-well shield under
       its wiring, so the 5 uA sink and the 39-unit reference are back with four MOS units on BIASP.
     - rows powerup_lock and powerup_flag (power-up bench at every corner, in signoff/powerup.toml,
       which ``make powerup`` runs outside CI and records in ``doc/powerup.md``); row startup_settle
     - run
   * - 25
     - The cut to 8 reference units on a 1 uA sink raised the calibrated code's sigma over 20 samples
       from 1.71 to 3.23 at ss_cold and from 1.50 to 2.60 at ff_hot.
     - costs trim-range margin
     - The 39-unit reference on 5 uA is back (row 24).
     - rows code_sigma_ss_cold and code_sigma_ff_hot, at most 2.0 codes, in signoff/code_spread.toml
     - run. 2.08 at ss_cold on commit 8fd7e2c. With the comparator's W = 16 pair and L = 4 mirror,
       1.23 at ss_cold and 1.19 at ff_hot (``make mismatch`` of commits c3c71e9 and b5efd5f, SIGNOFF PASS)
   * - 26
     - A search whose ramps never fire ends at code 63, and one whose ramps all fire at code 0, and
       CAL_DONE rose as if it had locked, so nothing told the user that the timer was miscalibrated.
     - a silent failure of the watchdog
     - A search that ends at code 0 or 63 is repeated from the reset code, and CAL_DONE stays low until
       one ends inside the range (``rtl/calibration.sv``).
     - row logic_bench: cases no_crossing and pinned_high (COMP never fires), pinned_low (COMP always
       fires) and late_bias (a first search fails, the second locks at edge 99); fault no_repeat;
       the power-up bench
     - run
   * - 27
     - BIASP's reference diode conducts only once BIASC is about 1 V below VDD, and BIASC was pulled
       down by 0.5 uA through about 2.7 pF, so the chain would take about 6 us. While the comparator's
       pbias is still high the MSB trial reads as fired and the code is capped at 31, inside the range.
     - blocks t_START
     - Start-up is budgeted as a chain. BIASC carries 1 uA through one MOS unit, RAIL 2 uA through
       one, and the 300-to-1 ratio is held on BIASP alone. The start-up bench prints each line's
       settling time and its error 5 us after the crossing.
     - row startup_settle at every corner; row ripple_step
     - run
   * - 28
     - t_START was counted from VDD reaching 1.62 V in one place and from the end of a 2 us ramp in
       another, which at ff_hot lets a user release reset 0.36 us sooner than benched.
     - the power-up row passes in a case that the datasheet does not describe
     - One definition, from VDD's 1.62 V crossing, and both benches ramp VDD in 0.2 us, the fastest that
       the datasheet allows. The power-up bench prints release_us, the benched t_START.
     - start-up and power-up benches
     - run
   * - 29
     - An open VDD shield under BIASP would give back only about 10 fF, so a fault built on it is not
       caught, and bias_to_vss edited 25 capacitor units that the fix removes.
     - blocks the faults check
     - The fault no_sink_cascode leaves the narrow cascode out in the schematic and the layout script
       alike, and bias_to_vss is recut against the four units that remain.
     - faults no_sink_cascode and bias_to_vss, both on row ripple_step
     - run
   * - 30
     - A power-up bench with a second, steady run would simulate about 12 us, about 16 minutes a
       corner, past the 10 minutes a whole-circuit run has, and with the off-time benches CI would pass
       30 minutes.
     - blocks the power-up rows on time-out; risks the CI aim
     - The power-up bench has no second run. It starts its clock 190 ns before the release, holds its
       stuck pulse within 195 to 205 ns, and has 12 minutes of its own. The calibrated code's four
       rows and their 40 supply-bench samples moved to signoff/code_spread.toml, which ``make
       mismatch`` runs, and the trim bench sweeps its codes in DC. The power-up rows then moved to
       signoff/powerup.toml, which ``make powerup`` runs. Looser time steps, which would have made
       the whole-circuit runs up to 2.5 times faster, miscounted the flops (design notes, "Cheaper
       whole-circuit runs: time-step settings"), so the 24 whole-circuit runs that the locked rows
       need still take about 1,350 s of CI.
     - the CI time that ``.ci/run`` prints
     - run; CI is still over 30 minutes
   * - 31
     - OFFRAMP is held from the last trial's edge 5 until BUSY falls. With GATE low across CAL_DONE and
       rising 20 ns after it, the off ramp has run for only 20 ns, OFFCOMP is low, and OFF_SHORT would
       be set after a long low interval. CAL_DONE is asynchronous to GATE, so about a quarter of
       start-ups would end this way.
     - blocks the row that a 44 ns low interval is never flagged
     - OFF_SHORT is armed only by a GATE falling edge that comes after BUSY has fallen, and BUSY
       clears both the arming flop and OFF_SHORT (``rtl/calibration.sv``).
     - row off_false_first (off pulses bench at every corner, GATE low across CAL_DONE and rising
       20 ns after it); the logic bench's check of the first rise after CAL_DONE
     - run. OFF_SHORT stayed low at the first rise at every corner (CI run of commit 734004d)
   * - 32
     - At the planned 8 mV/ns the off ramp reaches 0.4 V at 50 ns, past the 40 ns sample even with
       no delay. The comparator's delay is about 9 ns on a fast ramp, so the ramp must cross at about
       31 ns, and 1 ns of delay change over supply is 2.5 % of the off-time. A comparator copy with its
       own bias would put idle near 57 of 60 uA.
     - risks idle_current; costs margin on the off-time rows
     - off_cap is four 5 x 5 um MIM units (212 fF), which with the reused OTA and comparator gives
       about 397 fF and 12.5 mV/ns at code 32. off_mirror's units sit on the core's BIASP, BIASC and
       RAIL, which timer_core brings out as pins, so off_timer has no bias of its own.
     - row idle_current; rows off_threshold, off_min and off_max, with off_threshold.off_delay_ns
     - run. Idle 51.3 uA at tt; off threshold 40.37 to 40.99 ns, 40.14 to 41.18 ns over supply, and
       an off comparator delay of 7.0 to 7.1 ns (CI run of commit 734004d)
   * - 33
     - About 100 more devices in each whole-circuit run and a longer sequence would take CI far past
       30 minutes and each run near its time allowance.
     - risks the CI aim and the watchdog bench's allowance
     - The 20 samples keep their sequence. The off pulses run in a whole-circuit bench of their own at
       the three corners only, and the off-time's mismatch rows come from the off threshold bench on
       the cores. The whole-circuit benches have 15 minutes each.
     - the CI time that ``.ci/run`` prints
     - run; CI took 3249 s on commit 734004d, over 30 minutes (design notes, "CI with the off-time check")
