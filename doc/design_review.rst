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
     - A class-AB buffer (a folded two-stage amplifier with a translinear output, sensing inp
       and with an NMOS pair for a high vicm) met precharge_pulldown at every corner (0.69 mV
       at worst, extracted core), but it cost the .op of gain in mismatch samples
       (doc/failures.rst) and was taken out. On the landed buffer the bench is the make target
       precharge-pulldown, and the row stands in signoff/pending.
     - precharge_pulldown at every corner (pending)
   * - D3
     - The precharge buffer's stability is not shown: no loop bench covers it.
     - may ring at release
     - A loop bench for the class-AB buffer opened the loop at the output stage with Tian
       probes, which both of its loops cross, and read 97.2 degrees or more. It left with that
       buffer, so the row stands in signoff/pending.
     - stb_precharge (pending)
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

Review of the first cut at its corners
--------------------------------------

The first cut was read again at the corners, with its waveforms, and run at crossings of the
specification's ranges that the three first corners do not reach. Each finding has the run or row
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - Fast transistors with high resistors, 1.62 V and 70 C: THD -42.9 dB, noise 7.50 uVrms and
       the worst of 40 idle gain errors at 15 dB -0.319 dB.
     - blocks thd, noise, gain_mc
     - A fourth locked corner, ff_1v62_70c_rh, at which the mismatch rows run too. THD: x now
       follows the M2 threshold through a ratio-only replica, wider source units and balanced
       boost units (doc/failures.rst). Noise: open after three attempts, listed with its best
       figure.
     - every row at ff_1v62_70c_rh; noise in signoff/pending
   * - E2
     - The other crossings of the ranges were never run.
     - hides a miss
     - `make crossings` runs the short benches at 16 points and the mismatch benches at the
       eight 1.62 V points. Misses are listed.
     - doc/crossings.rst
   * - E3
     - thd at ss_1v62_0c shows a step of about 1 mV in the output error at every zero crossing,
       taken for the class-AB crossover.
     - erodes thd
     - The step is not the crossover: a quiescent current raised from 4.1 to 6.2 uA left thd at
       ss_1v62_0c unchanged (-60.7 to -60.5 dB). The error follows the boost feeds, whose
       output resistance carries the envelope's ripple into the force nodes; the boost units
       were resized for it. The output stage never cuts off: thd prints its quiescent current
       and the least current of either device during the tone.
     - thd at every corner (out_iq_ua, out_least_ua)
   * - E4
     - No row shows that test mode holds the bias at maximum.
     - hides a dead test mode
     - Row tm_current on the supply current 200 us after the tm edge, read with a tone inside
       the dead zone, as a share of the step from idle to normal-mode full bias. A copy of the
       test mux on its own ammeter takes the mux's test-mode follower current out of the figure.
     - tm_current at every corner
   * - E5
     - Noise 6.974 uVrms at ff_1v98_70c against 7 before extraction.
     - blocks noise once drawn
     - The breakdown by device group is in doc/noise.rst. The extracted core adds almost
       nothing (6.98 uVrms at ff_1v98_70c). The 6.6 uVrms aim is not met at ff_1v98_70c or
       ff_1v62_70c_rh.
     - noise at every corner, extracted
   * - E6
     - Idle current is about half the full-bias current, and no table says where it goes.
     - threatens speech_current
     - Idle current by block at tt is in the README (benches/blocks/idle_split.sp). The model
       plays a speech envelope after ITU-T P.59: speech_ratio 0.500 to 0.554 against a floor of
       0.485 to 0.529.
     - idle_split; model bench at every corner
   * - E7
     - The benches start the chain through .nodeset and .ic, and power_up ramps in 20 us only.
     - hides a dead chip
     - Row startup_slow: a 5 ms ramp with reset released 1 ms after it. Row low_state: a start
       with the summing nodes, vicm and the outputs at vss, judged on the start-up conditions
       and on the vicm replica's loop. The outputs leave the low state at once, but vicm takes
       about 0.2 s, so low_state is missed and listed. Four attempts at a start-up path met the
       row but lost the small-signal benches' operating point (doc/failures.rst).
     - startup_slow, low_state at every corner; low_state in signoff/pending
   * - E8
     - atest_normal looked at the pin only at idle.
     - hides a leaking mux
     - The atest bench runs a full-scale burst in normal mode, and atest_normal takes the
       largest magnitude over idle and the burst.
     - atest_normal at every corner
   * - F1
     - Extraction renumbers devices and drops inner subcircuits, so probes of the core void met
       rows.
     - blocks the drawn core
     - diam_gm_core keeps y and yg apart as pins; diam_gm joins them with a wire-load estimate,
       and stb_fvf opens the loop between the two leaves. The sense-current probe left gain.sp
       for the block bench gm_ac.sp, which runs on the schematic.
     - stb_fvf and gain at every corner on the extracted core
   * - F2
     - A test-mode current read with a loud tone passes with a dead test mode.
     - hides a dead test mode
     - The tone in tm_settle gives 25 mV peak out, inside the 39 to 45 mV dead zone, for both the
       current and the gain figure.
     - tm_current, tm_settle
   * - F3
     - Crossings run without mismatch cannot find a mismatch miss.
     - hides a miss
     - gain, offset and psrr run 40 seeds at the eight 1.62 V crossings.
     - doc/crossings.rst
   * - F4
     - The model's current has no output-stage term, and the speech level is not stated.
     - skews speech_current
     - The model's supply current has the output stage's extra current against level, fitted
       from diam_oa transients at six output levels, and prints the floor beside speech_ratio.
       The speech envelope (tests/cases/speech_envelope.py) states its active level (-26 dBFS)
       and crest factor (15 dB).
     - model bench at every corner
   * - F5
     - signoff/diam_gm.toml cannot include the locked limits file.
     - blocks the analog configuration
     - diam_gm.toml has the four corners typed in and one row of its own, gm_core.
     - `signoff run signoff/diam_gm.toml`

Review of the changes for the fourth corner
-------------------------------------------

The changes above (vicm reference, source and boost units, compensation, the split of diam_gm,
the new rows) went to one fresh reviewer with the specification and the plan. It worked cases
by hand and ran no simulation. Its three findings are entered here as K1 to K3.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - K1
     - The test mux's follower load draws about 11 uA in test mode only, so tm_current read
       1.27 at tt, and a clamp that lost one of its four legs still read 1.02 and passed.
     - hides a fault
     - The mux copy in tm_settle takes both muxes' current out of the figure: 1.02 at tt, and a
       clamp with one leg shorted reads 0.775 (scratch run at tt).
     - tm_current at every corner
   * - K2
     - The low-state row judged only the outputs, which the output amplifier's own loop sets,
       while vicm stayed near 0.15 V and x outside its window.
     - hides a fault
     - The row now requires the start-up conditions and the replica's two inputs within 10 mV,
       so it is missed. vicm can rise only on the error amplifier's 0.5 uA into 200 nF of
       coupling capacitors. A start-up path that drives vicm is not built; four attempts are in
       doc/failures.rst.
     - low_state (pending)
   * - K3
     - The replica's level shift was a mirrored current through a resistor, so x moved 53 mV
       with the resistor corner, the wrong way for both ends of the window.
     - erodes margin
     - The replica holds x_r - y_r at 5/11 of vdd - y_r by a ratio of res_high_po units. At the
       crossing ss, 1.62 V, 0 C with low resistors thd went from -52.3 to -59.1 dB, and at ff,
       1.62 V, 70 C with low resistors from -54.1 to -61.9 dB (scratch runs).
     - thd at every corner; doc/crossings.rst

Review of the four-corner design and of the halved impedance level
------------------------------------------------------------------

The landed four-corner design was read with its reports, and its noise miss led the plan to
halve the ladder's impedance level (R1 = 9.95 kOhm and RF = 28.1 kOhm at 15 dB). One fresh
reviewer read the specification, the changed plan and the landed circuits by hand and ran no
simulation. The findings carry the plan's numbers. H1, H2 and H4 (and the CI time in G2) were
built by the change after the halved level, and their rows give what it measured.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - G1
     - Noise 7.53 uVrms at ff_1v62_70c_rh on the extracted core and 7.05 to 7.51 uVrms at five
       crossings, after three attempts at the first level that moved it by at most 0.25 uV.
     - blocks noise
     - The ladder's impedance level is halved, with M2, M3, their cascodes, the feeds and the
       cancel sources doubled. 6.084 uVrms at ff_1v62_70c_rh on the extracted core (CI
       run of c1ef24d) and 6.084 uVrms or less at the 16 crossings, and the breakdown in
       doc/noise.rst lands on the plan's estimate.
     - noise at every corner, extracted; doc/crossings.rst
   * - G2
     - CI took 32.8 minutes against its 30-minute aim, set by the mismatch benches and the
       decay runs, and the change adds devices.
     - misses the CI aim
     - H4's levers, and a 5 us maximum step in atest, power_up and power_up_slow, whose
       figures read as with 1 us at tt_1v80_27c (tm_settle and chain gained nothing from it).
       .ci/run prints the time of each phase. On commit 18f0298 it took 1282 s (21.4 minutes) on
       8 cores: build and tests 24 s, diam 1231 s (faults 62 s), diam_gm 27 s.
     - .ci/run prints its time
   * - G3
     - Thin margins at met rows: thd -62.0 dB at ss_1v62_0c, the worst mismatch gain
       -0.2956 dB at ff_1v62_70c_rh, stb_oa_cm 57.6 degrees.
     - erodes margin
     - Targets of -63 dB, ±0.27 dB and 50 degrees at the four corners and the 16 crossings. The
       force switch is lvt and four times as wide and the replica fraction is 7/15
       (doc/failures.rst), and the output amplifier has more loop gain at 3 kHz. Worst figures
       over the corners and crossings: thd -66.4 dB, gain_mc -0.2546 dB, stb_oa_cm 55.3
       degrees, stb_fvf 58.2 degrees.
     - thd, gain_mc and the stb rows at every corner; doc/crossings.rst
   * - H1
     - A start-up path released by a level with hysteresis lets go within microseconds and
       chatters until the inputs sit about 0.22 V below vicm.
     - low_state passes with the inputs far off
     - low_state now requires both inputs within 5 mV of vicm. A path with a vicm-low detector
       restarting, through a capacitor, a 1.15 to 1.20 ms timer met low_state at every corner
       (2.3 to 1265.5 us) with 168 mV of detector margin and a quiet overload, but together
       with the class-AB buffer it cost the .op of the mismatch benches (doc/failures.rst) and
       was taken out.
     - low_state at every corner (pending)
   * - H2
     - A precharge loop bench with one branch and the capacitors in place never sees the start
       of the charge, where each branch carries about 0.5 mA.
     - hides ringing
     - The class-AB buffer's bench ran the real transconductor core and bias with both
       branches, once with the capacitors in place and once with each 100 nF replaced by a
       source at vss (0.37 to 0.76 mA a branch) and at vdd (1.0 to 1.25 mA). It left with that
       buffer (D2).
     - stb_precharge (pending)
   * - H3
     - M4 doubled with M2 and M3 would double the replica difference into diam_env, start the
       boost 6 dB lower and double the mismatch loop gain.
     - skews the envelope
     - M4 stays one 15/5 um device a side with its 15 um cascode, an eighth of M2. The model's
       and the burst bench's replica currents are an eighth of M2 on the new unit. decay reads
       8.84 ms at tt_1v80_27c, as before the change.
     - decay, tm_settle and the model bench at every corner
   * - H4
     - The two circuit faults rerun long transients at every corner, and the mismatch benches
       solve many operating points a sample, so CI grows with the added devices.
     - misses the CI aim
     - The circuit faults are on short benches: the M1 drain sinks with a tenth of their
       degeneration fail noise (and move the model's transconductor noise term from 5.04 to
       7.03 uVrms at tt), and the common-mode OTA without its dominant-pole capacitor fails
       stb_cmfb. decay ends within 1 ms of its 37% crossing with a 5 us step (8.8373 against
       8.8390 ms at tt). No way was found in ngspice 45 for a mismatch sample to reuse its
       operating point: every op starts from scratch, stepping clears the solution, and
       nodesets are read with the netlist only. The nf lever was not tried, because reading the
       deck is about 2 s of a 20 s gain sample.
     - .ci/run prints its time
   * - H5
     - Doubled lead capacitors across RF would not match the summing node, whose capacitance
       does not double, and the OA's feedback factor rises from about 0.28 to 0.39.
     - may cut stb_oa
     - The lead capacitors keep their value, and stb_oa runs at every corner and crossing.
     - stb_oa_dm and stb_oa_cm at every corner; doc/crossings.rst
   * - H6
     - The halving keeps THD's margins as they were, so -62.0 dB at ss_1v62_0c and -59.07 dB at
       ss, 1.62 V, 0 C with low resistors stay short of -63 dB.
     - crossing_thd stays open
     - The replica fraction was swept from 5/11 to 1/2 and met -63 dB at no fraction across
       ss_1v62_0c, its low-resistor crossing and ff_1v62_70c_rh. The limit was the force
       switch's drop under the feeds, and the lvt switch fixed it. With that switch the fraction
       was swept again and moved to 7/15, which raised the worst thd over the corners and
       crossings from -63.3 to -66.4 dB (doc/failures.rst).
     - thd at every corner; doc/crossings.rst

Datasheet statements
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 30 18

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The datasheet gave no source DC level and a fixed 0.68 V atest shift.
     - misleads a user
     - The source sits at or below vicm, and atest is read from its idle level.
     - tmux_follow at tt_1v80_27c by hand, and precharge_pulldown (pending)
