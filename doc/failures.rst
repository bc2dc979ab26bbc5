Design failures
===============

Each failure met while building Diam, with its cause and its fix. Figures come from schematic
runs of `signoff sim` at tt_1v80_27c unless a corner is named.

Output amplifier latched at vdd
-------------------------------

:Seen: with part of the first-stage sink fixed, diam_oa could rest with its input pair cut off
  and its outputs at a rail.
:Cause: a cut-off pair left the fixed sink pulling the second-stage gates one way, and RF carried
  the outputs' level back to the summing nodes so as to keep the pair off.
:Fix: the whole first-stage sink is the common-mode-controlled one. A cut-off pair now leaves the
  top source pulling the gates up and the outputs down, which brings the summing nodes back into
  the pair's range.

Output amplifier cascodes out of their window
---------------------------------------------

:Seen: the first-stage cascodes left the pair or the cascodes in triode at one end of the
  supply range.
:Cause: a cascode bias that does not follow the supply, while both ends of the window do.
:Fix: the cascode gates sit on a tap of the vcm divider at 0.25 vdd.

Peak detector overshoot
-----------------------

:Seen: env overshot its final level after an attack in env_burst.
:Cause: the rectified current charged the hold node through a loop with a second pole.
:Fix: a diode into the hold node, so that only the excess of the rectified current over the
  detector's own charges env, and env settles with one pole.

Test-pin follower out of headroom
---------------------------------

:Seen: in tmux_follow, atest lost the envelope at one end of its range.
:Cause: regular-Vt devices in the follower and the gate left too little headroom: the follower
  near a full-scale env, the gate with the follower's output near mid-supply at ss, 1.62 V.
:Fix: an lvt PMOS follower in its own well, and lvt, wide transmission gates.

Loop-gain sign
--------------

:Seen: stb_oa and stb_cmfb gave phase margins that did not match their step responses.
:Cause: the return ratio from the two Tian injections was written with the wrong sign.
:Fix: the benches compute T = i/(1 - i), as the method gives.

PSRR bench ran one setting twice
--------------------------------

:Seen: psrr gave the same figure with tmode low and high.
:Cause: the parameter was changed before `reset`, which re-read the deck and dropped the change.
:Fix: the bench changes the parameter after `reset` and keeps the worse of the two figures.

Co-simulation time reversal
---------------------------

:Seen: tm_settle aborted with a d_cosim message that time went backwards.
:Cause: two logic inputs switched at the same instant; when ngspice cut its step back over both
  edges, the co-simulation had already been told of them.
:Fix: the bench moves tm and gain edges apart by 20 us.

Settling window longer than the run
-----------------------------------

:Seen: the tm_settle post script stopped with "no window between the start and the final period".
:Cause: it took one-period fits only up to the start of the final period, which leaves no fit
  when the run is shorter than two periods after the 200 us delay plus one.
:Fix: the fits run up to and including the final period.

M1 drain sinks dominated the noise
----------------------------------

:Seen: noise gave 48.9 uVrms against 7.
:Cause: the plan's noise budget referred the sink noise through gm1. In the FVF the sink current
  noise enters M2's current directly and refers to the input as i·R1/2, so an undegenerated
  vbn mirror was far too noisy.
:Fix: the sinks are degenerated lvt legs in weak inversion, which gave 12.99 uVrms (schematic,
  tt, run diam.noise.tt_1v80_27c).

Correction and first-stage sinks dominated the rest
---------------------------------------------------

:Seen: of the 12.99 uVrms left, 9.5 came from the cmfb's 1 uA sinks on the summing nodes,
  4.7 from the output amplifier's first-stage sinks and 2.8 from the cmfb's sources (ngspice's
  per-device noise summary of the noise bench at tt).
:Cause: small undegenerated devices whose flicker noise went into the summing nodes, or into
  the amplifier's first stage where only the input pair's gm divides it.
:Fix: each is a degenerated unit, 0.15 to 0.3 V across res_high_po. Noise fell to 7.15 uVrms.

Sink headroom against noise, and noise at ss
--------------------------------------------

:Seen: 0.15 V across the M1 sinks' degeneration brought the noise to 6.81 uVrms at tt, but the
  idle gain error at ff went to -0.47 dB in the gm_ac block bench, and the noise was 7.23 uVrms
  at ss. At ss the sense switch's PMOS alone gave 1.71 uVrms.
:Cause: at ff the M2 gate y sat at 0.27 V, too low for the sink and its degeneration, so the
  FVF lost loop gain. At ss the sense switch's on-resistance at the top of the tap swing is
  several times the typical, and its thermal noise is in series with the input.
:Fix: M2, M3 and M4 are long rather than wide at the same area, which lifts y by about 35 mV;
  the sense switches are twice as wide; the output amplifier's top sources have four times the
  area. Noise is 6.67, 6.79 and 6.97 uVrms at tt, ss and ff (schematic, runs
  diam.noise.CORNER), and the FVF loop's phase margin at full bias rose from 43.8 to 46.5
  degrees at tt.

Precharge buffer could not stop
-------------------------------

:Seen: at ff, power_up found the inputs 45 mV above vicm when reset ended, still rising, and
  the start-up figure was the whole run.
:Cause: the buffer's PMOS output device sat on a gate that the PMOS-pair first stage could not
  lift above its own tail, a Vsg above vicm, so the output device never turned off and kept
  charging the coupling capacitors.
:Fix: the first stage drives an NMOS common-source device into a 1:10 PMOS mirror, whose output
  current can go to zero. The common-source device is lvt, so that it is well on while the
  inputs, and so the first stage's ceiling, are still near vss. The inputs are now within
  5 mV of vicm at release at every corner.

Class-AB precharge buffer offset from an open fold
--------------------------------------------------

:Seen: the first class-AB buffer (a folded first stage with a Monticelli output) left the
  inputs 6.4 mV from vicm at the end of the charge.
:Cause: only the diode side of the fold had a cascode, so the two fold sinks sat at 0.18 and
  0.59 V and their currents differed.
:Fix: both sides are cascoded from the sink gate. The systematic offset is 0.08 to 0.37 mV at
  the four corners (standalone deck with an ideal vicm, schematic, not kept).

Class-AB control squeezed at ss, 1.62 V, 0 C
--------------------------------------------

:Seen: with a regular-threshold PMOS output device the buffer's idle current fell to 9 uA at
  ss_1v62_0c.
:Cause: the output devices' Vsg and Vgs nearly filled the supply and left about 30 mV for the
  class-AB control between the output gates.
:Fix: the PMOS output device is lvt.

Precharge release kicked vicm
-----------------------------

:Seen: startup read 1020 us at tt_1v80_27c, and in another cut the inputs stepped by 33 mV at
  the end of reset while vicm dipped by 20 mV.
:Cause: the buffer's output pulled to vdd when off kicked vicm by 30 mV through the input
  pair's gates; with a fast edge the 80 um of switch gate on each input injected charge into a
  node that is 1 kOhm and a few pF at that speed, and a pull-down on the reference node shorted
  vicm through the still-closed reference switch.
:Fix: the output floats when off and each input has two switches in series with the node
  between pulled to vdd, so nothing leaks into the inputs. The switch gate falls over about
  100 ns, the amplifier shuts down after it, and the reference node is not pulled.

Inputs at vdd drag vicm out of the buffer's range
-------------------------------------------------

:Seen: started with both inputs at vdd, the inputs ended 157 to 169 mV from vicm.
:Cause: the inputs pull vicm to about 1.64 V through the 500 kOhm bias resistors against the
  replica amplifier's 0.5 uA, above the PMOS pair's input range, and NMOS switches could not
  pass the high levels.
:Fix: the buffer senses inp through a transmission gate rather than its own output, takes vicm
  through another, and has an NMOS pair for a high common mode. The NMOS pair is fed only when
  the tail rises that far, through a long and narrow switch, because fed all the time it added
  2 to 4 mV of offset through the mirror. The mirror is lvt, because a regular-threshold one
  pulled its diode to 0.66 V with the NMOS pair on.

Precharge loop broken at the wrong point
----------------------------------------

:Seen: stb_precharge broken at the pair's input read a loop gain of 5 dB at -180 degrees.
:Cause: a second loop runs from the inputs through the bias resistors and vicm back to the
  pair, and it stayed closed around that probe.
:Fix: the loop is broken at the output stage, which both loops cross, and shows one clean
  crossing.

Figure printed over failed operating points
-------------------------------------------

:Seen: in a trial of fixed source steps, gain.sp printed err_db = 0 after all ten of its
  analyses had failed. psrr.sp and offset.sp had the same pattern.
:Cause: the decks started their worst value at zero and kept it when an analysis left no
  vectors, so the row rested on signoff voiding a run that printed an error.
:Fix: each analysis is checked, and the deck prints no figure unless every point was found in
  the intended state.

Mismatch operating points lost with the new start-up parts
----------------------------------------------------------

:Seen: in the CI run with the class-AB precharge buffer and the start-up path, the .op of gain,
  psrr and offset failed in 30, 29 and 21 of their 160 mismatch samples, at tt_1v80_27c,
  ff_1v98_70c and ff_1v62_70c_rh (ss_1v62_0c had passed 40 of 40 just before). The same failing
  sample converged with either block taken out. With the buffer alone, after its switch gate
  had a short pull-down behind 150 um of res_high_po, gain still lost 1 and 2 of 40 samples at
  ff_1v62_70c_rh.
:Cause: source stepping passes supplies of 0.3 to 0.55 V, where the new blocks' logic levels
  are not clean (pren at 0.22 to 0.37 V, the buffer's switch gate at 0.29 to 0.35 V) and half
  enable the buffer. Newton then diverges across the whole chain at that step. Which samples
  fail changes with every edit, so it is not a single device.
:Attempts: 1 TOhm shunts on every node (option rshunt) and a smaller gmin each saved some
  samples and lost others. gmin stepping ahead of source stepping saved the failing points,
  but it roughly doubles the time of a sample, and as a retry on the failed points alone it
  leaves ngspice's error line in the log, which voids the run.
:Fix: not found in this change. Both blocks were taken out, and the landed buffer, with which
  all 480 mismatch runs converge, is back. The class-AB buffer, its loop bench and the start-up
  path wait for a design whose enable is held off by construction at any supply, for example a
  supply-good signal gating the switches.

Lead capacitors across RF worth a few degrees
---------------------------------------------

:Seen: on a copy without the lead capacitors across RF, stb_oa still passed at every corner,
  with pm_dm 65.9 to 74.9 degrees against 70.6 to 79.7.
:Cause: the Miller compensation sets the crossover, and the lead capacitors add about 5 degrees.
:Fix: none needed. Leaving them out is no planted fault, because stb_oa would not catch it.

Harmonic distortion from the top sources
----------------------------------------

:Seen: thd gave -51 dB against -60.
:Cause: the top sources and feeds, at 1 um wide, sat near triode at the swing peaks, and their
  output conductance at the swinging source and force nodes went straight into the output
  current.
:Fix: sources 8 um by 8 um with 0.15 V across their degeneration.

Second DC solution of the chain
-------------------------------

:Seen: after the sink change, the gain bench's operating point at full bias and 6 dB failed to
  converge, and thd ran at 0 dB with -24.6 dB of distortion, having started with the summing
  nodes and vicm near vss and the hold node high.
:Cause: the chain has a second DC solution with the summing nodes and vicm near vss. ngspice
  found it from its default guess, most readily at the start of a transient, where the logic's
  outputs are still low and no tap switch is closed; where the .op failed, its transient
  fallback returned the 100 nF coupling capacitors still charging. The hold node, charged in
  that state, then kept the bias at full for milliseconds.
:Fix: the fixture gives the .op a starting guess at the intended levels, and starts transients
  with the summing nodes at vcm and the hold node empty, as after reset. power_up, which ramps
  the supply from 0 V, is the test of whether the chain starts into the second solution.

Mismatch sample at a wrong operating point
------------------------------------------

:Seen: one gain mismatch sample (35) gave -150 dB.
:Cause: the same convergence failure as above, in one sample.
:Fix: the same starting guess.

Boost feeds near triode at ss
-----------------------------

:Seen: thd gave -59.86 dB against -60 at ss_1v62_0c; tt and ff were well inside.
:Cause: at 1.62 V the boost feeds into the force node had only 0.18 V across them at the
  positive peaks of a full-scale swing, so their current followed the signal and went straight
  into the output current.
:Fix: the boost units are twice as wide at the same length, which raises their headroom at
  the same current. thd was then -63.19 dB at ss, -77.33 dB at tt and -81.3 dB at ff (schematic,
  `signoff sim` thd runs on that tree, whose folders were not kept).

vicm replica latched with the summing nodes high
------------------------------------------------

:Seen: offset mismatch sample 15 at ss gave 494 mV in test mode, with vicm at 1.60 V and the
  M2 gate near vss.
:Cause: the replica's error amplifier compared its source with the summing nodes. At full bias
  that closed a positive loop: summing nodes high, vicm and x up towards vdd, the top sources
  and so M1, M2 and M3 off, and the cancel sources holding the summing nodes high. Stepping the
  sources in ngspice from zero found this state.
:Fix: the replica's reference is a 0.45 vdd divider of its own, the level at which diam_cmfb
  holds the summing nodes, so vicm no longer depends on them.

x too high after the vicm reference change
------------------------------------------

:Seen: with the divider reference, thd at ss fell back to -59.74 dB (schematic, run
  s1.thd.ss_1v62_0c), with HD3 and HD5 both near -62.7 dB: clipping at both peaks of x.
:Cause: x sat 15.7 mV higher than before. The replica's error amplifier has a systematic offset
  of about 7 mV from its output level, and the reference moved only 2 mV, so the rest is most
  likely the threshold difference between the two 2 um halves that had sensed the summing nodes
  and the 4 um device on the other side (inferred from the operating points, not simulated
  apart). At ss the top of x's window, under the top sources, is the narrower side.
:Fix: XRoff is 185 um long rather than 200, which puts x about 17 mV lower. thd is -63.5 dB at
  ss, -76.99 dB at tt and -80.99 dB at ff (schematic, runs s2.thd.CORNER).

Idle gain at ff lost to the M1 sinks
------------------------------------

:Seen: gain_mc at ff_1v98_70c gave -0.3755 dB against -0.3, two of 40 samples outside, and the
  nominal idle error at 15 dB was -0.193 dB (schematic, run s2.gain.ff_1v98_70c).
:Cause: x followed the input by only 0.983. At ff and idle the M1 sinks had 0.144 V across them,
  about five thermal voltages, where a weak-inversion device's current still depends on its
  drain voltage; y swings about three times the input at 15 dB, so the sink current, and with
  it M1's Vsg, followed the signal. Longer sinks did not help (0.008 dB), since that term does
  not depend on length. This is the case of design review D1, met at a locked corner.
:Fix: M2, M3 and M4 keep their area but go from W/L 12 to 3 per device, which lifts y by about
  55 mV at ff, so the sinks have 0.19 V across them. The nominal idle error at 15 dB and ff
  went to -0.112 dB in a one-point .ac run, and gain_mc at ff to -0.2645 dB with all 40 samples
  inside (run s3.gain.ff_1v98_70c); the FVF loop's phase margin at ff rose from 45.45 to 50.97
  degrees (run s3.stb_fvf.ff_1v98_70c). thd at ff, most likely from the narrower bottom of x's window,
  went from -80.99 to -69.28 dB, and at ss it improved from -63.5 to -65.38 dB (runs
  s3.thd.CORNER).

Distortion at fast transistors, high resistors, 1.62 V and 70 C
---------------------------------------------------------------

:Seen: thd gave -42.85 dB at ff_1v62_70c_rh (schematic, first run of this corner), with HD3 at
  -44 dB and HD5 close behind.
:Cause: at the positive swing peak x and the force node came within 0.334 V and 0.325 V of vdd.
  The top sources lose 0.19 V across their degeneration there (resistors high and hot), so the
  source devices had 0.14 to 0.16 V left and their current followed the swing: 16 nA of HD3 from
  the top sources of one side, 7 nA from the feeds and 18 nA from the boost feeds, against
  6.25 uA of output current. The vicm replica placed x at 0.45 vdd plus a resistor drop, which
  rises with the resistor corner while the top of the window falls.
:Fix: in four steps, each run with `signoff sim ... thd` at ss_1v62_0c and ff_1v62_70c_rh (scratch
  folders, not kept):

  #. The replica compares with a tap a quarter of the way from its M2 gate to vdd, so x follows
     the M2 threshold: x fell 37 mV at ff_1v62_70c_rh and rose 25 mV at ss_1v62_0c. thd -51.7 dB
     at ff_1v62_70c_rh but -59.1 dB at ss_1v62_0c, where the top of the window is as tight.
  #. The 0.5 uA source unit went from W/L 8/8 to 16/4 at the same area: -56.4 and -64.3 dB.
  #. The boost unit went from 128/8 to 256/4 and its degeneration from 0.15 V down: with 20,
     27 and 31 um of resistor, ff_1v62_70c_rh gave -64.8, -62.8 and -61.4 dB and ss_1v62_0c
     -58.4, -60.7 and -61.9 dB. Less degeneration frees the force node at 70 C and lowers the
     unit's output resistance, which is what limits it at 0 C.
  #. The boost unit is 180/6 with 24 um of resistor: -64.5 dB at ff_1v62_70c_rh and -64.1 dB at
     ss_1v62_0c. A 256/8 unit gave -66.4 dB at ss_1v62_0c, but its thd transient at the ff corners
     ran more than five times as long and was stopped, so it was not kept.

  #. The replica's level shift became a ratio of res_high_po units (design review K3), which
     moved x by 53 mV less across the resistor corners: -69.1 dB at ff_1v62_70c_rh and -62.0 dB
     at ss_1v62_0c on the extracted core (run full1), and at the crossings with low resistors
     -59.1 dB at ss, 1.62 V, 0 C (from -52.3) and -61.9 dB at ff, 1.62 V, 70 C (from -54.1).

  The margin is 2 dB at ss_1v62_0c, short of the 6 dB aimed for, because at 1.62 V and 0 C the
  window for x is short at both ends. A class-AB
  quiescent current raised from 4.1 to 6.2 uA at ss_1v62_0c (output stage translinear diodes
  two thirds as wide) left thd there at -60.5 dB against -60.7 dB, and a hold capacitor twice as
  large left it at -61.9 dB, so neither was kept.

Noise at fast transistors, high resistors, 1.62 V and 70 C
----------------------------------------------------------

:Seen: noise gave 7.50 uVrms at ff_1v62_70c_rh against 7 (schematic), and 7.53 uVrms on the
  extracted core after the distortion fixes above, with R1 = 20 kOhm and RF = 56.2 kOhm at 15 dB.
:Cause: the breakdown in doc/noise.rst. At 70 C with high resistors, M1's thermal noise at 4 uA,
  the M1 sinks, R1 itself and M2 with M3 each give 2.3 to 3.6 uVrms. Every one of them is set by
  the impedance level (R1 = 20 kOhm at 15 dB) or by M1's current.
:Attempts: three at the first impedance level, each a `signoff sim ... noise gain` run at
  ff_1v62_70c_rh:

  #. Output amplifier input pair at four times the area (80/2 in eight fingers): 7.447 uVrms,
     and the output amplifier's differential phase margin fell from 73.5 to 62.8 degrees. Not kept.
  #. M2 and M3 at 1.0 uA idle rather than 1.5 (one feed and one cancel unit fewer a side):
     7.278 uVrms, but the idle gain error went to -0.337 dB, since y fell and left the M1 sinks
     without headroom. Not kept.
  #. M1 at 6 uA (twelve top sources and twelve sink legs a side): 7.480 uVrms, idle gain error
     -0.190 dB. M1's thermal noise falls, but the sinks' and top sources' noise rises with their
     current. Not kept.

:Fix: the ladder's impedance level is halved (R1 = 9.95 kOhm and RF = 28.1 kOhm at 15 dB, a
  unit of 4 um by 2.4 um at the same counts), with M2, M3, their cascodes, the feeds and the
  cancel sources doubled. The noise bench gave 6.164 uVrms at ff_1v62_70c_rh on the extracted
  core (run folder scratch/x1, not kept), and 6.084 uVrms in the CI run of c1ef24d once the
  output amplifier's input pair was widened. doc/noise.rst has the new breakdown.

Phase margin of the FVF loop on the extracted core
--------------------------------------------------

:Seen: stb_fvf gave 45.8 degrees at ff_1v62_70c_rh once the core was extracted (47.2 on the
  schematic), in the common-mode loop at full bias.
:Cause: the 30 um zero-nulling resistor put the compensation zero low enough to add phase lag
  near the 4 MHz crossover of the common-mode loop.
:Fix: the resistor is 5 um. On the schematic the margin at ff_1v62_70c_rh went from 47.2 to
  67.4 degrees (15 um gave 56.8 and 60 um 38.8).

Probes rewritten under the drawn core
-------------------------------------

:Seen: with the core's layout key set, every deck that probed a net below the chain, such as
  v(xcore.xgm.vicm), failed: signoff had rewritten it to v(xcore.xgm_vicm).
:Cause: the core's instance inside diam_gm was named xcore, the same as the chain's instance in
  the fixture, and signoff flattens every probe path that starts with the drawn cell's instance
  name.
:Fix: the core's instance is xfvf, so no bench path starts with it.

Per-device noise totals from ngspice
------------------------------------

:Seen: the integrated per-device entries of ngspice's noise2 plot summed to about 4e6 times the
  square of inoise_total, and put the feedback resistors level with R1.
:Cause: those entries are not on the scale of inoise_total (not looked into further).
:Fix: the breakdown in doc/noise.rst integrates the per-device densities of the noise1 plot
  over the band, referred to the input by the gain at each frequency. Their sum comes within 1%
  of the total.

Output amplifier common-mode margin with low capacitors
-------------------------------------------------------

:Seen: at the crossings ss, 1.62 V, 0 C and 70 C with low resistors and capacitors, stb_oa gave
  44.0 and 44.8 degrees in the output common-mode loop against 45 (`make crossings`, extracted
  core).
:Cause: the second stage's Miller capacitors are smallest at the low capacitor corner, which
  moves both loops' crossover up while the slow transistors keep the second poles low.
:Fix: the Miller capacitors are 23 um square rather than 20. At ss, 1.62 V, 0 C with low
  resistors the margins went from 52.6 to 59.7 degrees (differential) and 44.0 to 50.9 degrees
  (common mode); the differential loop gain at 3 kHz fell from 59.6 to 57.8 dB. stb_oa and thd
  were run again at all 16 crossings after the change.

Tester slope on a flat envelope
-------------------------------

:Seen: the first tester run at tt_1v80_27c stopped with "env moves 7 mV in test mode, too little
  for a slope" (benches/tester/tester.sp, run folder tester_tt, not kept).
:Cause: the slope of atest against env was fitted from 200 us after the tm edge. By then the
  0.8 Vpp tone of the first gain step had already charged env to its limit near 0.51 V, where it
  stays for every later step, full scale included.
:Fix: the fit starts 20 us after the tm edge, once the mux has switched, and so takes in the
  attack from about 0 to 0.51 V. It reads 0.959 at tt_1v80_27c.

Start-up path for vicm
----------------------

:Seen: low_state reads the whole 2500 us run at every corner: with pre low, vicm climbs from vss
  through the replica amplifier's 0.5 uA while the bias resistors draw 2 uA or more into the
  coupling capacitors, and the inputs follow with 500 kOhm and 100 nF, about 0.2 s in all.
:Cause: nothing but pre can turn on the precharge buffer, and the replica amplifier has no
  output current to spare.
:Attempts: each kept a detector that copies the replica amplifier's reference-side current and
  flags saturation once it falls below an eighth of its balanced value (about 40 mV of
  imbalance, which the differential signal never reaches). Runs in scratch folders, not kept.

  1. A set-dominant latch, held while the buffer sources more than 10 uA, enables the buffer
     and its switches with pre. low_state read 174, 77, 362 and 236 us at tt_1v80_27c,
     ss_1v62_0c, ff_1v98_70c and ff_1v62_70c_rh; power_up, precharge and power_up_slow were
     unchanged, and the idle current rose by 0.55 uA. But the .op of noise at ss_1v62_0c no
     longer converged: ngspice fell back to a transient op with vicm at 0.20 V and read
     6.6597 uVrms, and the .op of gain failed at one setting of ten at ff_1v62_70c_rh.
  2. The off buffer parked on vicm. The noise .op came back (6.6802 uVrms at ss_1v62_0c), but
     at release the parked node dumped its charge into vicm and low_state read 691 us at tt;
     turning the mirror off faster gave 174 us, and then the noise .op at ss found a second
     solution with the enable half on and the inputs at 0.05 V (473 uVrms).
  3. A buffer that always drives towards vicm (its own pull-down half with a 25 mV dead zone,
     no fixed sink, which would also close review item D2). Noise matched (6.6802 and 7.5256
     uVrms at ss and ff_1v62_70c_rh), low_state read 174, 77, 729 and 237 us and precharge
     4.2 to 4.6 mV, but the .op of gain and psrr could not be found at ss_1v62_0c and
     ff_1v62_70c_rh.
  4. The buffer always on, only the switches on the enable, and an RC hold in place of the
     latch. The .op held in every gain setting at ff_1v62_70c_rh, but the hold lasted about
     150 us against the 0.7 ms that the 1 kOhm and 100 nF charge current needs, and the
     low_state transient slowed to under 30 us of simulated time in 30 s, so it was stopped.
:Analysis: any enable taken from vicm's regulation that switches the inputs and changes the
  buffer's state closes a loop through the operating point (enable, buffer and switches,
  inputs, vicm, replica, enable), and Newton continuation does not follow it reliably, so the
  small-signal rows would be measured at a wrong point or not at all. A path that has no effect
  at DC (switches that tie the inputs to vicm, charge current from a boost output of the replica
  amplifier while it saturates, and an RC hold of at least 0.7 ms) is the next thing to try.
:Attempt 5: the path that the analysis points to. A comparator sensed vicm against vdd/8, and
  through a capacitor it restarted a timer that held the precharge for 1.15 to 1.20 ms, and
  restarted it again while vicm stayed low. At every DC point the timer node sat at vss and the
  path was idle. With the class-AB buffer below, low_state read 2.3 to 1265.5 us at the four
  corners (extracted core), with both inputs within 5 mV of vicm, the detector sat 168 mV or
  more above its threshold at the operating point, and during a tone at twice full scale the
  timer stayed under 0.1 mV. The notes below are the failures met on the way, and the last of
  them took the path out again.
:Fix: none yet. low_state stays in signoff/pending with 2500 us.

Start-up timer cut short
------------------------

:Seen: in the block bench at tt the one-shots lasted 0.63 and 0.28 ms, with the timer charged
  only to 1.47 and 0.92 V.
:Cause: the 2/0.5 um reset PMOS was too weak for the timer capacitor, and on a restart the
  RC-delayed expired input sat at the NAND's threshold, so the reset pulse ended as soon as the
  timer crossed the Schmitt trigger's upper threshold.
:Fix: a 10/0.25 um reset PMOS, and an expired signal that rises at once but falls slowly
  through a 0.5/20 um pull-down into 0.8 pF. The two one-shots then matched (1.3233 and
  1.3214 ms).

Devices longer than the model bins
----------------------------------

:Seen: NaN in the .op at ss_1v62_0c, and no valid model for channel lengths of 80 and 100 um.
:Cause: the kit's models stop at 20 um, and at ss both nfet and pfet at w = 0.42 um, l = 20 um
  have a negative Pclm. The runs skip the model check, so this shows as NaN, not as an error.
:Fix: 0.5/20 um nfets, a 0.42/10 um pfet pull-up, and every size in the block checked at the
  four corners.

Detector that did not trip at ff
--------------------------------

:Seen: at ff_1v98_70c the detector stayed low with vicm at vss.
:Cause: with an lvt pair the tail sat only 0.55 V above vss, too little to turn on the second
  stage against its 0.5 uA load.
:Fix: a regular-threshold pair with diode loads, and the comparison made in current against a
  second unit.

Start-up path half on at a low supply
-------------------------------------

:Seen: the .op of gain lost one to seven of its ten points, first at tt and later in most
  mismatch samples at ss_1v62_0c. Source stepping stalled near vdd = 0.4 to 0.55 V with pren
  half on. After the class-AB buffer was merged, the nominal run at ss_1v62_0c lost two points
  and 26 of 40 mismatch samples failed, with pren at 0.37 V and vdd at 0.52 V.
:Cause: a six-transistor Schmitt trigger with PMOS feedback latches at a low supply with its
  input at vss, and at such supplies neither its output nor the skewed inverter that read the
  timer (a 4/0.15 um NMOS against a 0.42/2 um regular PMOS) gives a clean level. A half-on pren
  half enables the buffer and closes the loop through the inputs, vicm and the replica.
:Fix: the Schmitt trigger has its feedback on the NMOS side only and only restarts the timer;
  pren is read from the timer node, which sits at vss at any DC point, through an inverter with
  an lvt pull-up and a 0.5 um long pull-down. At 0.517 V it gives 0.51700 V where the old one
  gave 0.506 V alone and 0.36 V in the chain, and its threshold at 1.62 V is 0.62 V. gain at
  ss_1v62_0c then converged at all ten points in all 40 mismatch samples (worst -0.1290 dB).


Sense switch held off by body effect
------------------------------------

:Seen: with the ladder halved, the sense switches were widened to regular 32/64 um devices for
  the 250 Ohm aim. benches/blocks/sense_ron.sp read 5.1 kOhm at ss_1v62_0c, near x = 0.89 V.
:Cause: at mid supply both devices have their source 0.7 to 0.9 V above their body, and at ss,
  0 C the threshold rise leaves them with almost no overdrive, whatever their width.
:Fix: lvt devices, nfet 48/0.15 and pfet 96/0.35 um with the well on vdd. The worst of the 20
  points (four corners and 16 crossings) is 183 Ohm, at ss, 1.62 V, 0 C. A pfet in a well tied to
  x gave 202 Ohm at 64 um and was not needed.

Distortion at the halved level from the force switch
----------------------------------------------------

:Seen: with R1 and RF halved, thd gave -58.7 dB at ss_1v62_0c (it was -62.0 dB before the
  change), and -56.9 dB at the crossing ss, 1.62 V, 0 C with low resistors. A scratch copy of
  the thd deck that also wrote x, y, f and the summing nodes (not kept) showed where it came from.
:Cause: the force switch carries M2's whole current, which doubled with the level. The regular
  2/4 um switch added about 20 mV to the force node's peak, where the feeds sit with 0.31 V
  across them at 1.62 V and are leaving saturation. x followed the input just as before
  (-61.5 dB at both levels); the extra distortion came after it.
:Attempts: first the plan's lever, the vicm replica's fraction (x - y held at j/k of vdd - y),
  at thd on ss_1v62_0c, ss, 1.62 V, 0 C with low resistors, and ff_1v62_70c_rh:

  ====== ======== ============= ============== ================
  j/k    fraction ss_1v62_0c    ss 1.62 V 0 C  ff_1v62_70c_rh
                                low resistors
  ====== ======== ============= ============== ================
  5/11   0.455    -58.67 dB     -56.91 dB      -69.47 dB
  7/15   0.467    -60.08 dB     -58.07 dB      -74.21 dB
  8/17   0.471    -60.52 dB     -58.46 dB      -69.69 dB
  9/19   0.474    -60.85 dB     -58.77 dB      -67.11 dB
  5/10   0.500    -57.78 dB     -63.59 dB      -57.42 dB
  ====== ======== ============= ============== ================

  No fraction met -63 dB at all three, because both ends of the window were short at once.
:Fix: the force switch is lvt and four times as wide (nfet 8/0.15, pfet 16/0.35 um). At the
  fraction of 5/11, thd went to -73.9 dB at ss_1v62_0c, -70.5 dB at the low-resistor crossing
  and -69.0 dB at ff_1v62_70c_rh. With the new switch the fraction was swept again over the
  points that were then the worst (schematic thd runs, dB):

  ====== ============ ========= ============ ============ =========== ============
  j/k    ss_1v62_0c   ss 1.62 V ff_1v62_70c  ff 1.62 V    ff_1v98_70c ss 1.98 V
                      0 C low   _rh          70 C low                 70 C high
  ====== ============ ========= ============ ============ =========== ============
  5/11   -73.90       -70.53    -68.98       -63.28       -67.79      -67.24
  7/15   -67.36       -75.42    -73.46       -69.79       -67.56      -67.05
  8/17   -65.86       -75.50    -69.93       -72.28       -67.51      -67.00
  9/19   -64.84       -74.79    -67.60       -73.75       -67.49      -66.95
  ====== ============ ========= ============ ============ =========== ============

  The fraction is 7/15, whose worst point is 4 dB better than that of 5/11. Over the four
  corners and the 16 crossings on the extracted core the worst thd is then -66.4 dB.

Output amplifier loop gain at the halved RF
-------------------------------------------

:Seen: with RF halved, the output amplifier's differential loop gain at 3 kHz at ff_1v62_70c_rh
  was 54.6 dB at idle and 54.5 dB at full bias against the 55 dB it needs, and over the 16
  crossings stb_oa_cm reached 50.04 degrees at ss, 1.62 V, 0 C with low resistors.
:Cause: the heavier load halves the second stage's gain, while the Miller capacitors set the
  crossover as before.
:Attempts: schematic runs of stb_oa, thd, noise and gain at the four corners and crossings.

  #. Output stage quiescent current 30% higher (translinear diodes or output devices resized).
     The amplifier's own THD improved, but chain thd at ff, 1.62 V, 70 C with low resistors went
     from -63.28 to -62.94 dB, because the amplifier's crossover H3 (about -74.5 dB at the
     summing nodes) partly cancels the transconductor's H3 (about -62.2 dB). Not kept.
  #. First-stage cascodes 16/1 um: the first stage lost 3.2 dB of gain at ff_1v62_70c_rh,
     because their larger Vsg squeezed the input pair's drain. Not kept.
  #. A 5 uA first-stage tail with six sinks a side: 56.6 dB at 3 kHz, but stb_oa_cm fell to
     45.9 degrees at ss, 1.62 V, 0 C with low resistors. Not kept.
  #. Miller capacitors 21 um square with the old 4/2 um common-mode pair: stb_oa_cm 50.3
     degrees at that crossing, where the common-mode loop crosses near the pole of vcmg and its
     eleven sink gates.
:Fix: Miller capacitors 21 um square with 40 um zero resistors (the zero from about 8 to
  5 MHz), the input pair twice as wide (80/1 um), first-stage cascodes 32/0.5 um, and the
  common-mode pair 2/2 um (2/4 um left its tail with 0.13 V at ss_1v62_0c). The loop gain at
  3 kHz is 56.3 dB or more at every corner and crossing, stb_oa_cm 55.3 degrees or more, and the
  noise at ff_1v62_70c_rh fell from 6.165 to 6.084 uVrms.

Loop gain read from a current-driven block
------------------------------------------

:Seen: in the output amplifier's drive bench, output over summing-node voltage with a current
  drive read 2.5 to 5 dB below the loop gain from the probe.
:Cause: the drive current returns through RF into the output, so RF loads that ratio, while in
  the chain RF carries almost no error current.
:Fix: benches/blocks/oa_drive.sp breaks the loop with the same probe as stb_oa.
