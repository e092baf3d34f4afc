Design review
=============

The plan was reviewed before any circuit was built, by reading the requirements, the plan and the kit's
model files and by calculation. A second set of cases was raised later against the plan and the
specification. Each row below gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. Status says whether that test or run exists yet.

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
       final code against the model's boundary code
     - watchdog rows run; logic bench not built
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
     - The model takes an effective capacitance from timer_core runs at the same corner and code. TAIL
       and RAMP parasitics are in the trim range.
     - row model at every corner
     - not built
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
     - tests run; fault not built
   * - 7
     - A pfet_01v8 comparator pair needs 1.55 V of common source at ss_cold, which leaves its tail 0.07 V
       at 1.62 V.
     - blocks timeout at ss_cold
     - The comparator pair is pfet_01v8_lvt, whose common source sits near 1.06 V at the threshold
       crossing at ss_cold.
     - rows timeout and supply at ss_cold; crossing runs at slow and cold and at fast and hot with low
       supply
     - rows run; crossing runs not done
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
     - Cascoded reference diode, range 7.3 to 13.5 uA. The watchdog bench prints trim_code.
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
     - Budgets corrected. The watchdog bench is held near 2 minutes a run.
     - rows slope and recovery; the CI time that ``.ci/run`` prints
     - run
   * - 12
     - The model row compares the model with the very runs that its parameters are fitted to, so a
       wrong capacitance, leakage, start voltage or delay is absorbed by the fit.
     - blocks model
     - The model will fit its capacitance, start voltage and delay once a corner at codes 16 and 48,
       then compare with timer_core at codes 0, 32, 63 and the calibrated code without refitting.
     - row model
     - not built; listed in ``signoff/pending``
   * - 13
     - After a 1 us stuck pulse at ss_cold, units in triode could pull BIASP as they saturate again, so
       a second pulse 20 ns later would be flagged near 180 ns.
     - risks timeout
     - The L = 1 um lvt pair settles TAIL at 1.37 V at ss_cold, so the units stay out of deep triode.
       The watchdog bench follows a 1 us stuck pulse with 20 ns low and a second stuck pulse, and
       flag_ns is whichever of the two is farther from 200 ns.
     - rows timeout, stuck_pulse and their mismatch rows
     - run
