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
:Fix: the sinks are degenerated legs (lvt, 0.1 V across 77 kOhm), which gave 12.99 uVrms
  (schematic, tt, run diam.noise.tt_1v80_27c). The rest of the excess is in the cmfb sinks and
  the output amplifier's common-mode devices, which are not degenerated yet.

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
