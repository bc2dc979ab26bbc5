Design review
=============

The plan was broken by reviewers who saw only the specification and the plan. They worked
concrete cases by hand and ran no simulation. Each fault below was fixed in the plan before any
circuit was drawn, and each has a run that shows it. A second reading of the plan added cases
C1 to C5, which are entered in the same way.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - vbn filtered below 20 Hz holds every bias off for tens of milliseconds after power-up,
       against a 2000 us start-up row.
     - blocks start-up
     - vbn is not filtered. Its noise is common to both halves and reaches the output only
       through mismatch.
     - power_up at every corner (prints vbn_mid and vbn_end, 0.5 ms and 2.5 ms into the run)
   * - R2
     - The sense switch carries M1's 4 uA. Its resistance follows the tap voltage, which gives
       about -0.27 dB gain error and HD3 near -36 dB at ss.
     - blocks thd, gain
     - M1 takes its bias from its own source at its source node and returns it through its drain
       sink, so the sense switch carries only their mismatch.
     - gain and thd at every corner; gain prints each sense switch's current (sense_tm0_code0_na and on)
   * - R3
     - The bench sank 1 uA from ibias into an NMOS diode, so every mirror was off.
     - blocks every row
     - The bench sources 1 uA into ibias.
     - power_up prints vbn_mid and vbn_end
   * - R4
     - A 9 uA class-A second stage cannot drive RF and the modulator's 65 kOhm equivalent load,
       about 15 uA peak at ff, so it clips at every peak.
     - blocks thd
     - Class-AB second stage. The fixture loads each output with 5 pF and 65 kOhm to vcm.
     - thd at ff_1v98_70c with the load (prints load_peak_ua)
   * - R5
     - A 3.072 MHz clock through every transient costs 35 to 80 minutes of CI.
     - misses the CI aim
     - The clock runs only around reset release and the tm edge. Transients use a 1 us maximum
       step, and faults aim at .op and .ac benches.
     - CI time printed by .ci/run
   * - R6
     - An off transmission gate on the hold node leaks about 0.2 nA at ff and 70 C, so the decay
       time falls to about 2 ms.
     - blocks decay at ff
     - No switch touches the hold node. The test mux reads it through a follower's gate. The
       hold capacitor is 30 pF or more and the decay current 100 pA or more.
     - decay at ff_1v98_70c
   * - R7
     - The gain budget gives 0.31 to 0.37 dB against the 0.3 dB mismatch row.
     - blocks gain_mc
     - Systematic plus 3 sigma within 0.28 dB. M1 sinks degenerated rather than cascoded (the
       noise needed it; see doc/failures.rst), M2 and M3 at 0.5%, ladder rounded toward the
       always-negative errors.
     - gain_mc at every corner
   * - R8
     - Degenerating M2 and M3 moves Y by up to 0.69 V at full bias and ss, which cuts M1 off on
       every cycle.
     - blocks thd, gain_full
     - M2 and M3 run undegenerated in weak inversion. The top and cancel sources are degenerated
       instead.
     - noise and thd at every corner
   * - R9
     - The coupling capacitors charge through the bias resistors in about 50 ms, so X sits below
       its window long after the outputs settle.
     - hides a slow start
     - pre ties the inputs to vicm while rst_n is low. The start-up figure also requires X
       inside its window.
     - power_up at every corner

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - The output amplifier latches at a rail during the supply ramp, and the start-up figure
       still passes because it compares the outputs with their own final values.
     - hides a dead chip
     - The start-up measurement requires both outputs to end within 50 mV of 0.45 vdd, and
       reports the whole run as the settle time otherwise.
     - power_up at every corner; tests/test_measure.py holds a latched case
   * - C2
     - The vicm replica cannot charge the 100 nF coupling capacitors during reset, so the inputs
       sit about 0.25 V low at release and full-scale signals clip.
     - blocks thd after start-up
     - diam_gm has a vicm buffer enabled by pre that sources several hundred microamps. The
       start-up figure requires inp and inn within 20 mV of vicm,
       and the row precharge holds both within 20 mV of it as reset ends.
     - power_up at every corner (row precharge, figure precharge_err_mv)
   * - C3
     - Offset and PSRR were simulated only at idle bias, where the bias mismatch is smallest.
     - hides a miss at full bias
     - The offset and psrr benches run with tmode low and high in every sample and report the
       worse.
     - offset_mc and psrr, 40 samples at every corner
   * - C4
     - A signed settling error accepts a gain that is still too low after 200 us.
     - hides a slow bias
     - err_db is the largest absolute deviation from the final gain over both runs from 200 us
       on.
     - tm_settle at every corner; tests/test_measure.py holds a gain settling from below
   * - C5
     - No bench looked at the test pin, so a dead follower or swapped gates would pass.
     - the tester cannot see the envelope
     - The atest bench runs a test-mode burst with the tester load and checks that atest is at
       vss in normal mode and follows env through attack and decay.
     - atest at every corner (rows atest_normal and atest_slope)

Review of the first-cut circuits
--------------------------------

The first cut departs from the plan in its sinks (degenerated, not cascoded), its precharge
buffer and its output amplifier. One fresh reviewer, who saw only the specification and the
plan with these changes, read the circuits and ran no simulation. Its cases are entered here;
where a case was wrong, the reason is given.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - With fast transistors and high res_high_po, the M1 sinks and their degeneration leave
       saturation, and the FVF loop gain of 38 to 46 dB no longer holds the gain error inside
       its 0.34 dB budget.
     - may block gain_idle
     - Held at ff_1v98_70c itself: gain_mc missed there (-0.3755 dB) with the sinks at 0.144 V.
       M2, M3 and M4 now have a quarter of the W/L at the same area, which lifts y and gives
       the sinks 0.19 V (doc/failures.rst). The crossed corner, fast transistors with high
       resistors, is not run yet.
     - gain and gain_mc at every corner; the crossed corner is on the pending list
       (sink_crossing)
   * - D2
     - The precharge buffer sinks only about 1 uA, so it cannot pull the inputs down if the
       source side holds them above vicm, for example at 0.9 V.
     - hides a slow start with a biased source
     - Open. The fixture's sources are AC coupled and start at 0 V, so power_up does not see
       it.
     - pending list (precharge_pulldown)
   * - D3
     - The precharge buffer's stability is not shown: no loop bench covers it.
     - may ring at release
     - Open. power_up shows the inputs within 5 mV of vicm at release at every corner, which
       is a settled transient, not a margin.
     - pending list (stb_precharge)
   * - D4
     - A second DC solution is hidden by the benches' starting guess, so a chip that powers up
       into it would pass every bench but power_up.
     - hides a dead chip
     - Partly fixed: the vicm replica's reference no longer comes from the summing nodes,
       which removed the latched state found by source stepping (doc/failures.rst). power_up
       ramps the supply from 0 V with no guess. A slow ramp and a recovery from a low state
       are not run yet.
     - power_up at every corner; pending list (startup_low_state)
   * - D5
     - One sink diode shared by both halves couples their bias noise.
     - noise
     - Already handled: one diode leg sets the gate for both sides on purpose; its noise is
       common mode and reaches the output only through mismatch.
     - noise at every corner
   * - D6
     - The output amplifier's second-stage PMOS is too small to source the load current.
     - thd at ff
     - Wrong: the small PMOS is the 0.5 uA class-AB bias source. The output PMOS is 60 um wide
       (6 fingers, lvt).
     - thd at ff_1v98_70c (prints load_peak_ua)
