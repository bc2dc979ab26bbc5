Noise breakdown
===============

The input-referred noise of Diam at 15 dB and idle bias is set almost entirely by the
transconductor. The figures below are from `make noise-split CORNER=ff_1v62_70c_rh`
(run folder build/noise_split, not kept), the worst corner, with every block as its schematic.
The split totals 6.084 uVrms there. The row's limit is 7 uVrms, and the design aims at
6.3 uVrms on the schematic and 6.5 uVrms on the extracted core.

The split integrates each device's output noise density from 20 Hz to 20 kHz, referred to the
input by the gain at each frequency (diam/noise_split.py). Groups take both sides and every copy
of a device together. The devices sum to 6.022 uVrms, and the fixture's two 1 kOhm sources make
up the rest (0.87 uVrms). The plan's column is its estimate for the halved ladder, scaled from
the breakdown of the first level (R1 = 20 kOhm and RF = 56.2 kOhm at 15 dB, 7.53 uVrms in all).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 36

   * - Group
     - uVrms
     - Plan
     - First level
     - How it enters
   * - M1 pair (diam_gm_core xm1)
     - 3.63
     - 3.64
     - 3.64
     - in series with the input, at 4 uA a side
   * - M1 sinks, degeneration resistors (diam_gm_bias xsnk)
     - 2.49
     - 2.3
     - 3.13
     - sink current noise moves M1's Vsg and the ladder current, as i·(1/gm1 + R1/2)
   * - R1 (diam_gm_core ladder, 9.95 kOhm at 15 dB)
     - 2.11
     - 2.10
     - 2.97
     - in series with the input, 4kT·R1 with high resistors at 70 C
   * - output amplifier, input pair, cascodes, first-stage sinks and top sources
     - 1.69
     - 1.9
     - 1.9
     - divided by the amplifier's input pair gm, then by the gain
   * - M3 output copies
     - 1.68
     - 1.7
     - 2.37
     - own current noise into the summing nodes, 3 uA idle
   * - M2 force devices
     - 1.65
     - 1.6
     - 2.32
     - copied by M3 through the shared gate
   * - M1 sinks, devices
     - 1.33
     - 1.2
     - 1.68
     - as the sink resistors
   * - feedback resistors RF
     - 0.91
     - 0.9
     - 1.28
     - sqrt(4kT·R1·R1/(2·RF))
   * - top sources, resistors and devices
     - 0.66
     - 1.0
     - 1.36
     - through the sense switch into the ladder
   * - everything else
     - 1.00
     - 1.3
     - 1.8
     - feeds and cancel sources (0.80), cmfb sources and sinks, sense switch, bias resistors

Each term lands within 0.2 uV of the plan's estimate, except the top sources and the output
amplifier, which come out lower. The amplifier's input pair was widened to 80/1 um for its loop
gain at 3 kHz (doc/failures.rst), which also took its term from 1.95 to 1.69 uVrms. Every term but M1's own fell with the level, and M1's pair is now over a third of the
total power.

M1's current stays at 4 uA a side. At 5 uA (ten top sources and ten sink legs a side, a scratch
run at ff_1v62_70c_rh and ss_1v62_0c, before the amplifier's input pair was widened) the noise
fell only from 6.164 to 6.040 uVrms, because the
sinks' noise rises with their current, while thd at ss_1v62_0c went from -73.9 to -65.7 dB, the
idle gain error at ff_1v62_70c_rh from -0.133 to -0.146 dB, and the idle current up by 2 uA.

The noise bench on the extracted core reads the same as the schematic to within 0.004 uVrms at
every corner, so extraction adds nothing that matters here. Its figures at each corner are in
the README's results table.
