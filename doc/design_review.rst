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
     - power_up at every corner (prints vbn_v)
   * - R2
     - The sense switch carries M1's 4 uA. Its resistance follows the tap voltage, which gives
       about -0.27 dB gain error and HD3 near -36 dB at ss.
     - blocks thd, gain
     - M1 takes its bias from its own source at its source node and returns it through its drain
       sink, so the sense switch carries only their mismatch.
     - gain and thd at every corner; gain prints the sense switch current (sense_na)
   * - R3
     - The bench sank 1 uA from ibias into an NMOS diode, so every mirror was off.
     - blocks every row
     - The bench sources 1 uA into ibias.
     - power_up prints vbn_v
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
     - Systematic plus 3 sigma within 0.28 dB. Cascoded M1 sinks, M2 and M3 at 0.5%, ladder
       rounded toward the always-negative errors.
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
       start-up figure requires inp and inn within 20 mV of vicm.
     - power_up at every corner (prints precharge_err_mv)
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
