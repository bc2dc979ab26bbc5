# Diam

Diam is the programmable-gain preamplifier of a capacitive MEMS microphone ASIC in SKY130, on
the 1.8 V devices. It gives 3 to 15 dB in 3 dB steps with 7 uVrms input noise. A PMOS
flipped-voltage-follower (FVF) transconductor turns the input into a current through a switched
res_high_po ladder (R1), and a fully differential Miller amplifier turns it back into a voltage
across res_high_po feedback resistors (RF), so the gain is the ratio G = 2·RF/R1. A replica of
the transconductor's current feeds a full-wave rectifier and peak detector whose output raises
the transconductor's bias only while the sound is loud, so an always-listening module spends
little current at idle. A test pin forces full bias and routes the envelope node to the atest
pin for the production tester.

```
            ibias (1 uA into the pin)
              |
 inp --||--+--+-------------+        sum_p   +-------------+
           |  diam_gm       |---------+------|  diam_oa    |--+-- outp
 inn --||--+  FVF pair,     |---------+------|  2-stage FD |--+-- outn
  (100 nF,    R1 ladder,    |   sum_n |      |  RF, CMFB   |
   1 kOhm     bias mirrors  |         |      +-------------+
   source)    |  rep_p rep_n|   +-----+----+        | vcm
              |    |   |    |   | diam_cmfb|<-------+
       ibst --+    v   v    |   | 5T OTA   |
              |  +-----------+  +----------+
              +--| diam_env  |--- env --> diam_tmux (follower, gates) --> atest
                 | rectifier,|
                 | peak det. |     sel[4:0], tmode, pre
                 +-----------+          |
       gain[2:0], tm, clk, rst_n --> diam_ctrl (SystemVerilog)
```

## Results

The transconductor core (diam_gm_core) is drawn and simulated as its Magic extraction with
capacitance; every other block is its schematic with estimated wire loads. Every figure below is
from `signoff run signoff/diam.toml` and `signoff run signoff/diam_gm.toml` on commit 430f92b in
a clean clone (reports under build/signoff there, not kept), whose circuits and benches are
those of this commit. The diam run took 28 minutes on this machine's 8 cores and 157
core-minutes of processor time, so on 2 cores it would take at least 79 minutes; that was not
run. `.ci/run` on commit 9999750, in a clean clone with an empty HOME, printed the same table
(its values.csv equal in every figure), exited 0 and took 2631 s with 255 core-minutes of
processor time while other runs shared the machine. Mismatch rows are the worst of 40
fixed-seed samples. A bold figure misses its limit and stands in signoff/pending.

| row | figure | limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | ff_1v62_70c_rh |
|---|---|---|---|---|---|---|
| chain | whole chain with its logic, worst gain error, dB | ±0.25 | -0.041 | -0.026 | -0.058 | -0.116 |
| noise | input noise, 20 Hz to 20 kHz, 15 dB, idle, uVrms | ≤ 7 | 6.67 | 6.68 | 6.97 | **7.53** |
| thd | 3 dB, 1.6 Vpp out, dB | ≤ -60 | -77.2 | -62.0 | -69.7 | -69.1 |
| gain_idle | worst gain error, idle bias, dB | ±0.25 | -0.058 | -0.041 | -0.109 | -0.157 |
| gain_full | worst gain error, full bias, dB | ±0.25 | 0.050 | 0.082 | 0.035 | 0.046 |
| gain_mc | worst of 40 mismatch samples, dB | ±0.3 | 0.215 | 0.244 | -0.249 | -0.296 |
| psrr | lowest of 40 samples, tmode 0 and 1, dB | ≥ 50 | 71.6 | 69.8 | 73.0 | 69.6 |
| offset_mc | largest of 40 samples, tmode 0 and 1, mV | ±40 | 16.3 | 18.3 | 15.7 | 17.7 |
| tm_settle | deviation from final gain 200 us after tm, dB | ≤ 0.1 | 0 | 0.0001 | 0.0001 | 0 |
| idle_current | supply current at idle, uA | ≤ 130 (tt) | 46.5 | | | |
| decay | added bias to 37% after a burst, ms | 5 to 20 | 8.84 | 9.33 | 8.70 | 10.94 |
| startup | settled after power-up, us | ≤ 2000 | 163 | 117 | 293 | 321 |
| stb_oa_dm | output amplifier, differential, deg | ≥ 45 | 70.2 | 68.7 | 70.9 | 76.5 |
| stb_oa_cm | output amplifier, common mode, deg | ≥ 45 | 58.4 | 59.0 | 57.6 | 65.4 |
| stb_cmfb | summing-node common-mode loop, deg | ≥ 45 | 90.9 | 92.8 | 91.4 | 92.2 |
| stb_fvf | FVF loop, worst setting and bias, deg | ≥ 45 | 66.7 | 72.5 | 64.6 | 67.5 |
| model_noise | model against the chain's .noise, dB | ±1 | -0.031 | -0.046 | -0.019 | -0.035 |
| speech_current (stretch) | model current on speech over test-mode current | ≤ 0.6 | 0.524 | 0.500 | 0.554 | 0.533 |
| logic_bench | failures and unknown outputs in Icarus | 0 | 0 | | | |
| flow_violations | router DRC and antenna violations | 0 | 0 | | | |
| flow_setup | worst setup slack, slow and fast, ns | ≥ 0 | 147.9 | | | |
| flow_hold | worst hold slack, slow and fast, ns | ≥ 0 | 0.193 | | | |
| precharge (own) | inputs against vicm as reset ends, mV | ≤ 20 | 4.31 | 4.27 | 3.99 | 4.10 |
| startup_slow (own) | settled after a 5 ms ramp's end, us | ≤ 2000 | 0 | 0 | 0 | 0 |
| low_state (own) | recovery from the low state, us | ≤ 2000 | **2500** | **2500** | **2500** | **2500** |
| tm_current (own) | test-mode current as a share of idle to full bias | ≥ 0.9 | 1.02 | 1.07 | 0.97 | 1.01 |
| atest_normal (own) | test pin in normal mode, idle and loud, mV | ≤ 5 | 3.8e-06 | 1.8e-06 | 6.8e-05 | 7.7e-05 |
| atest_slope (own) | test pin against env in test mode | 0.8 to 1.2 | 0.925 | 0.855 | 0.951 | 0.949 |
| gm_core (own, diam_gm.toml) | core alone, transconductance against 1/R1, dB | ±0.25 | -0.089 | -0.072 | -0.137 | -0.172 |

The logic and flow rows are judged at tt_1v80_27c alone, because the logic's testbench has no
analog corner and the flow times its own slow and fast corners. A zero for startup_slow means
that the chain had settled before the ramp ended. The planted faults are all caught in the same
run: diam_env's test-mode clamp with its gate on vss fails tm_current, its decay sink drawn as
one unit fails decay (4.72 ms at tt_1v80_27c), the tm synchroniser cut to one stage fails
logic_bench, and a missing via on one of R1's taps fails LVS in diam_gm.toml.

Two rows are missed. Noise at ff_1v62_70c_rh reads 7.53 uVrms after three recorded attempts
(doc/failures.rst, doc/noise.rst), where the ladder's impedance level sets the floor.
low_state reads the whole run because vicm recovers from vss through its replica amplifier's
0.5 uA into the coupling capacitors, about 0.2 s; four attempts at a start-up path are in
doc/failures.rst. The thinnest margins among the rows met are thd at ss_1v62_0c (2 dB) and
gain_mc at ff_1v62_70c_rh (0.004 dB).

Idle supply current by block at tt_1v80_27c, from benches/blocks/idle_split.sp (extracted
core, run folder idle_tt, not kept):

| block | idle current |
|---|---|
| diam_gm (core and bias, vicm replica) | 19.1 uA |
| diam_oa (two stages, output CMFB, vcm divider) | 20.3 uA |
| diam_cmfb | 4.7 uA |
| diam_env | 2.4 uA |
| diam_tmux | below 1 nA |
| total | 46.5 uA |

The master bias diode draws its 1 uA from the bench's ibias source, not from vdd. The test mux's
follower takes about 11 uA more in test mode only.

## Model

diam/model.py is Diam's behavioural model at one corner. The gain is G = 2·RF/R1 with a
fitted loop-gain error at idle and at full bias for each setting. The input noise is a sum of
white plus 1/f terms (transconductor, output amplifier referred back through G, summing-node
CMFB, and 4kT of the 2 kOhm source), integrated over 20 Hz to 20 kHz. The envelope is an attack
and a decay time constant, a dead zone and a static curve of boost current against signal
level. The supply current is the idle current plus a line in the boost current plus the output
stage's extra current against output level.

The model bench (`python3 -m diam.model_bench`, bench model of signoff/diam.toml) fits those
parameters at each corner from its own block runs through signoff's header and netlist:
diam_gm alone at idle and full bias (.op, .ac at the five settings, .noise at 15 dB), diam_oa
with its feedback (.noise, and transients at six output levels into the modulator load),
diam_cmfb (.noise) and diam_env with the test mux (test-mode .op, a DC sweep of the replica
imbalance, and full-scale and quarter-scale bursts). In the same command it runs the chain's
own .noise and prints noise_err_db, the model's 15 dB idle noise against the chain's.
`make model` writes the fitted parameters of each corner to build/model/CORNER.json.

The figures of `make model` on this commit (run folders build/model/CORNER, not kept):

| figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | ff_1v62_70c_rh |
|---|---|---|---|---|
| model noise, uVrms | 6.645 | 6.645 | 6.959 | 7.495 |
| chain .noise, uVrms | 6.669 | 6.680 | 6.974 | 7.526 |
| noise_err_db | -0.031 | -0.046 | -0.019 | -0.035 |
| decay time constant, ms | 8.89 | 9.40 | 8.74 | 11.02 |
| attack to 90%, us | 28.5 | 34.1 | 23.4 | 30.3 |
| dead zone, share of full scale | 0.042 | 0.051 | 0.035 | 0.050 |
| idle / test-mode current, uA | 45.7 / 90.6 | 41.3 / 85.2 | 51.3 / 97.0 | 47.1 / 91.1 |
| floor (idle over test mode) | 0.504 | 0.485 | 0.529 | 0.517 |
| speech_ratio | 0.524 | 0.500 | 0.554 | 0.533 |

The test-mode current leaves out the test mux's follower (11.2 uA at tt), as the tm_current
row does; with it, the floor at tt would be 0.45. The model's idle current is the sum of its
block runs and sits 0.8 uA under the chain's at tt.

The stretch row plays the synthetic speech envelope of tests/cases/speech_envelope.csv through
the model: one talker with the talkspurt and pause statistics of ITU-T P.59 (Artificial
conversational speech), 38.7% activity over a minute, at an active speech level of -26 dBFS with
a crest factor of 15 dB, where 0 dBFS is a full-scale sine (1.6 Vpp differential output).
tests/cases/speech_envelope.py writes it with a fixed seed. The stretch row is met at every corner: at
tt the mean current on speech is 47.5 uA against 90.6 uA in test mode. Of that, 45.7 uA is idle
bias, 1.75 uA is added bias and 0.02 uA is the output stage's extra current, because a fifth of
the 2 ms frames peak above the dead zone and the envelope decays within about 9 ms. The ratio
therefore sits only 0.02 to 0.03 above the floor, and what remains is the idle bias itself
(19.1 uA in diam_gm and 20.3 uA in diam_oa at tt).

## Logic

diam_ctrl (logic/diam_ctrl.sv) decodes the gain straps, synchronises tm with two flops on clk
and releases its reset through a two-flop synchroniser, with pre high until the release. Its
own testbench (tests/logic/diam_ctrl_tb.sv, run by tests/logic/run.py as bench logic) drives it
beside an independent reference model of the decode and both synchronisers, over every gain
code including the reserved ones, tm edges within picoseconds of the clock edge, and resets
asserted and released at random times and inside a tm pulse. From the first reset on, any X or
Z on an output, or an output off its reset value while reset is held, counts as a failure.
The bench printed logic.failures = 0 in the sign-off run above, and 6657 with the planted
one-stage tm synchroniser.

flow/diam_ctrl.sh runs the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME) on
sky130hd with CORNERS = slow fast (the -40 C ss 1.60 V and ff 1.95 V Liberty), a 250 ns clock
and a 5% derate, then times the routed design at each corner alone with its extracted
parasitics. It routes with 0 violations, a worst setup slack of 147.9 ns (the gain
straps to sel, port to port) and a worst hold slack of 0.193 ns (between the two reset
synchroniser flops at the fast corner), in about 50 s.

## Production test

`make tester` (benches/tester/tester.sp, diam/tester.py) runs the production procedure on the
chain in transient at one corner, tt_1v80_27c unless CORNER= is given. It reads the idle current
in normal mode, asserts tm, waits 200 us, fits the gain at the five settings with a 0.8 Vpp
tone, measures the THD at 3 dB and 1.6 Vpp, checks that atest follows the envelope node, and
prints a sheet of each figure against its row's limit. Any failing figure makes the command
exit non-zero. At tt_1v80_27c (the run that doc/datasheet.md shows) the sheet passes: idle
46.51 uA, gain errors 0.019 to 0.052 dB, THD -77.17 dB and an atest slope of 0.959. The long
records that a tester cannot afford are in the datasheet: gain against frequency and THD
against level from transistor runs, and the current on speech from the model.

## Datasheet

doc/datasheet.md is built by `make datasheet` from the last sign-off's table
(build/signoff/diam/spec/values.csv), curve runs at tt_1v80_27c
(benches/datasheet/diam_datasheet.toml), the tester's sheet and the model fitted at
tt_1v80_27c. Its curves are gain against frequency, input noise density, THD against output
level, supply current on the speech envelope, and the drawn core.

## Layout

![diam_gm_core](doc/diam_gm_layout.png)

diam_gm_core is 629.3 um by 96.1 um (60,474 um²), drawn by layout/diam_gm.py on the kit's
layers (doc/diam_gm_layout.png is that script's picture of it). The M1 pair sits in two rows in
ABBA over BAAB order, with each side's devices in an n-well tied to its own x and dummies at the
row ends. M2, M3 and M4 of both sides share one mirrored row, with the cascodes in a row above.
R1 is one row of 136 units and two dummies, the halves interleaved and mirrored about the
centre tap, with each tap's switches below it. Its 4 um wide units set the cell's width. The compensation capacitors and their
zero-nulling resistors sit beside the M2 row. It is clean in the kit's KLayout deck and in
Magic's full rules, and matches its schematic in Netgen.

## Blocks

| block | file | job |
|---|---|---|
| diam_gm_core | circuits/diam_gm_core.spice | drawn: FVF pair and cascodes, M2, M3, M4, R1 ladder with force and sense switches, FVF compensation |
| diam_gm_bias | circuits/diam_gm_bias.spice | envelope-scaled top sources and feeds, M1 sinks, cancel sources, switch inverters, input bias, vicm replica and its precharge buffer |
| diam_env | circuits/diam_env.spice | replica-difference rectifier, peak detector on a MIM hold capacitor, decay sink from vbn, boost current (clamped, forced by tmode) |
| diam_cmfb | circuits/diam_cmfb.spice | five-transistor OTA and correction sources on the summing nodes |
| diam_oa | circuits/diam_oa.spice | two-stage fully differential Miller amplifier, class-AB output, RF, output CMFB, vcm |
| diam_tmux | circuits/diam_tmux.spice | PMOS follower on env and transmission gates to atest |
| diam_ctrl | logic/diam_ctrl.sv | gain decode, tm synchroniser, reset synchroniser, pre |

circuits/diam_gm.spice joins the two transconductor leaves, closing the FVF loop (y to yg) with a
wire-load estimate, and circuits/diam_core.spice wires the blocks and holds the master bias diode. The benches in
benches/ include it with the test fixture of benches/include/fixture.inc: two 1 kOhm sources
through 100 nF, 5 pF and 65 kOhm to 0.45·vdd on each output, 1 uA sourced into ibias, vdd
through 1 Ohm and clk through 50 Ohm with 2 ns edges. Transient benches run the logic as its own
RTL through ngspice's d_cosim and Icarus; small-signal benches drive sel, tmode and pre from
sources.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with NumPy and pytest (and
Matplotlib for the datasheet's curves), KLayout with klayout.db in $PYTHON_EXE, Magic and
Netgen, Yosys and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, the sky130A PDK under
PDK_ROOT, and `signoff`, the sign-off command installed on the machine, which runs every bench
at every corner and holds each figure to the specification. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending.

## Use

Set up and test a fresh clone:

    python3 -m pip install pytest numpy matplotlib
    make test

| command | what it does |
|---|---|
| `make test` | builds the logic for d_cosim, and runs the tests of the measurement, model, tester, datasheet, flow-report and logic code, with the logic's own testbench |
| `make logic` | compiles diam_ctrl for ngspice's d_cosim |
| `make logic-test` | the logic's self-checking testbench and reset test in Icarus |
| `make flow` | diam_ctrl through the stock OpenROAD flow on sky130hd, into build/flow |
| `make gds` | draws build/layout/diam_gm_core.gds with layout/diam_gm.py |
| `make layout` | the GDS, the kit's KLayout DRC on one thread, `signoff run signoff/diam_gm.toml` (Magic DRC, LVS, extraction, the core's row and its planted fault), then the chain on the extracted core |
| `make sim CORNER=ss_1v62_0c` | runs every bench at one corner through `signoff sim` |
| `make mc` | runs the 40-sample fixed-seed mismatch set of gain, offset and psrr at ss_1v62_0c |
| `make model` | fits the model at each corner from its block runs, into build/model/CORNER.json |
| `make tester CORNER=...` | the production procedure in test mode at one corner, with its pass/fail sheet |
| `make datasheet` | doc/datasheet.md and its curves, from the last sign-off (run first if missing), the curve benches, the tester and the model |
| `make crossings` | the short benches at the 16 crossings of process, supply, temperature and resistor corner, and the mismatch set at the eight 1.62 V ones, into doc/crossings.rst |
| `make noise-split CORNER=...` | noise by device group and idle current by block at one corner |
| `make signoff` | `signoff run` on signoff/diam.toml and signoff/diam_gm.toml |
| `make clean` | removes build/ |
| `.ci/run` | what CI runs: installs, builds, tests and signs off every configuration |

Design failures met on the way are in doc/failures.rst, the noise breakdown in doc/noise.rst,
the crossings in doc/crossings.rst, the review of the plan in doc/design_review.rst, and the
datasheet in doc/datasheet.md.
