Noise breakdown
===============

The input-referred noise of Diam at 15 dB and idle bias is set almost entirely by the
transconductor. The figures below are from `make noise-split CORNER=ff_1v62_70c_rh`
(run folder build/noise_split, not kept), the worst corner, with every block as its schematic.
The noise bench on the extracted core gives 7.53 uVrms, so extraction adds nothing that matters
here. The row's limit is 7 uVrms, and this corner misses it.

The split integrates each device's output noise density from 20 Hz to 20 kHz, referred to the
input by the gain at each frequency (diam/noise_split.py). Groups take both sides and every copy
of a device together. Their sum, 7.475 uVrms, comes within 1% of the total, 7.526 uVrms; the rest
is the fixture's source and the smaller devices.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 42

   * - Group
     - uVrms
     - Share
     - How it enters
   * - M1 pair (diam_gm_core xm1)
     - 3.64
     - 23%
     - in series with the input; thermal 3.18, flicker 1.77, at 4 uA a side
   * - M1 sinks, degeneration resistors (diam_gm_bias xsnk)
     - 3.13
     - 17%
     - sink current noise moves M1's Vsg and the ladder current, as i·(1/gm1 + R1/2)
   * - R1 (diam_gm_core ladder, 20 kOhm at 15 dB)
     - 2.97
     - 16%
     - in series with the input, 4kT·R1 with high resistors at 70 C
   * - M3 output copies
     - 2.37
     - 10%
     - own current noise into the summing nodes, 1.5 uA idle
   * - M2 force devices
     - 2.32
     - 10%
     - copied by M3 through the shared gate
   * - M1 sinks, devices
     - 1.68
     - 5%
     - as the sink resistors
   * - output amplifier first-stage sinks
     - 1.26
     - 3%
     - divided by the amplifier's input pair gm, then by the gain
   * - top sources, resistors and devices
     - 1.36
     - 3%
     - through the sense switch into the ladder
   * - output amplifier input pair
     - 1.37
     - 3%
     - 0.97 a side, mostly flicker
   * - feedback resistors RF
     - 1.28
     - 3%
     - 0.91 a side, referred as sqrt(4kT·R1·R1/(2·RF))
   * - everything else
     - 1.8
     - 6%
     - cmfb sources and sinks, feeds, cancel sources, sense switch, bias resistors

At the other corners the noise bench gives 6.67 uVrms at tt_1v80_27c, 6.68 at ss_1v62_0c and 6.97 at
ff_1v98_70c (extracted core, noise bench of the sign-off set). The corner that misses combines
the hot temperature, which raises every thermal term, with high resistors, which raise R1 and
the sinks' referral through it, and with fast transistors, whose low M2 gate voltage leaves the
M1 sinks little room for degeneration.

The largest terms are all set by the impedance level of the ladder or by M1's current. Raising
M1's current trades its thermal noise against the sinks' and top sources' noise, and lowering
M2's idle current costs sink headroom and gain accuracy (doc/failures.rst). Halving R1 and RF
would lower every term but M1's by about 3 dB.
