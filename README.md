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
from the sign-off run of `.ci/run` on commit 7040466, in a clean clone with an empty HOME (report
build/signoff/diam/report.json and build/signoff/diam_gm/report.json there, not kept). It took
1599 s on this machine's 8 cores and 193 core-minutes of processor time; on 2 cores it would
take at least 97 minutes, which misses the 90-minute aim, and that was not run. Mismatch rows
are the worst of 40 fixed-seed samples. A bold figure misses its limit and stands in
signoff/pending.

| row | figure | limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | ff_1v62_70c_rh |
|---|---|---|---|---|---|---|
| chain | whole chain with its logic, worst gain error | ±0.25 dB | -0.041 | -0.026 | -0.058 | -0.116 |
| noise | input noise, 20 Hz to 20 kHz, 15 dB, idle, uVrms | ≤ 7 | 6.67 | 6.68 | 6.97 | **7.53** |
| thd | 3 dB, 1.6 Vpp out, dB | ≤ -60 | -77.2 | -62.0 | -69.7 | -69.1 |
| gain_idle | worst gain error, idle bias, dB | ±0.25 | -0.058 | -0.041 | -0.109 | -0.157 |
| gain_full | worst gain error, full bias, dB | ±0.25 | 0.050 | 0.082 | 0.035 | 0.046 |
| gain_mc | worst of 40 mismatch samples, dB | ±0.3 | 0.215 | 0.244 | -0.249 | -0.296 |
| psrr | lowest of 40 samples, tmode 0 and 1, dB | ≥ 50 | 71.6 | 69.8 | 73.0 | 69.6 |
| offset_mc | largest of 40 samples, tmode 0 and 1, mV | ±40 | 16.3 | 18.3 | 15.7 | 17.7 |
| tm_settle | deviation from final gain 200 us after tm, dB | ≤ 0.1 | 0 | 0.0001 | 0.0001 | 0 |
| idle_current | supply current at idle, uA | ≤ 130 (tt) | 46.5 | 42.1 | 52.2 | 48.0 |
| decay | added bias to 37% after a burst, ms | 5 to 20 | 8.84 | 9.33 | 8.70 | 10.94 |
| startup | settled after power-up, us | ≤ 2000 | 163 | 117 | 293 | 321 |
| stb_oa_dm | output amplifier, differential, deg | ≥ 45 | 70.2 | 68.7 | 70.9 | 76.5 |
| stb_oa_cm | output amplifier, common mode, deg | ≥ 45 | 58.4 | 59.0 | 57.6 | 65.4 |
| stb_cmfb | summing-node common-mode loop, deg | ≥ 45 | 90.9 | 92.8 | 91.4 | 92.2 |
| stb_fvf | FVF loop, worst setting and bias, deg | ≥ 45 | 66.7 | 72.5 | 64.6 | 67.5 |
| precharge (own) | inputs against vicm as reset ends, mV | ≤ 20 | 4.31 | 4.27 | 3.99 | 4.10 |
| startup_slow (own) | settled after a 5 ms ramp's end, us | ≤ 2000 | 0 | 0 | 0 | 0 |
| low_state (own) | recovery from the low state, us | ≤ 2000 | **2500** | **2500** | **2500** | **2500** |
| tm_current (own) | test-mode current as a share of idle to full bias | ≥ 0.9 | 1.02 | 1.07 | 0.97 | 1.01 |
| atest_normal (own) | test pin in normal mode, idle and loud, mV | ≤ 5 | 3.8e-06 | 1.8e-06 | 6.8e-05 | 7.7e-05 |
| atest_slope (own) | test pin against env in test mode | 0.8 to 1.2 | 0.925 | 0.855 | 0.951 | 0.949 |
| gm_core (own, diam_gm.toml) | core alone, transconductance against 1/R1, dB | ±0.25 | -0.089 | -0.072 | -0.137 | -0.172 |

The idle current row holds at tt only, so its other three figures are from the power_up bench
of run full1 (not kept), made before the last change to the output amplifier's Miller
capacitors. A zero for startup_slow means that the chain had settled before the ramp ended.
low_state reads the whole run because vicm recovers from vss through its replica amplifier's
0.5 uA into the coupling capacitors, which takes about 0.2 s; the outputs recover at once. The
thinnest margins are thd at ss_1v62_0c (2 dB) and gain_mc at ff_1v62_70c_rh (0.004 dB).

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

The model rows (model_noise, speech_current) and the logic rows (logic_bench, flow_violations,
flow_setup, flow_hold) have no bench yet and stand in signoff/pending.

## Layout

![diam_gm_core](doc/diam_gm_layout.png)

diam_gm_core is 353.3 um by 90.1 um (31,830 um²), drawn by layout/diam_gm.py on the kit's
layers (doc/diam_gm_layout.png is that script's picture of it). The M1 pair sits in two rows in
ABBA over BAAB order, with each side's devices in an n-well tied to its own x and dummies at the
row ends. M2, M3 and M4 of both sides share one mirrored row, with the cascodes in a row above.
R1 is one row of 136 units and two dummies, the halves interleaved and mirrored about the
centre tap, with each tap's switches below it. The compensation capacitors and their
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

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with NumPy and pytest, KLayout
with klayout.db in $PYTHON_EXE, Magic and Netgen, the sky130A PDK under PDK_ROOT, and `signoff`, the sign-off command installed on the machine, which
runs every bench at every corner and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

## Use

Set up and test a fresh clone:

    python3 -m pip install pytest numpy
    make test

| command | what it does |
|---|---|
| `make test` | builds the logic for d_cosim and the core's GDS, and runs the measurement tests |
| `make gds` | draws build/layout/diam_gm_core.gds with layout/diam_gm.py |
| `make layout` | the GDS, the kit's KLayout DRC on one thread, `signoff run signoff/diam_gm.toml` (Magic DRC, LVS, extraction, the core's row and its planted fault), then the chain on the extracted core |
| `make sim CORNER=ss_1v62_0c` | runs every bench at one corner through `signoff sim` |
| `make mc` | runs the 40-sample fixed-seed mismatch set of gain, offset and psrr at ss_1v62_0c |
| `make crossings` | the short benches at the 16 crossings of process, supply, temperature and resistor corner, and the mismatch set at the eight 1.62 V ones, into doc/crossings.rst |
| `make noise-split CORNER=...` | noise by device group and idle current by block at one corner |
| `make signoff` | `signoff run` on signoff/diam.toml and signoff/diam_gm.toml |
| `.ci/run` | what CI runs: installs, builds, tests and signs off every configuration |

The model, the tester procedure, the datasheet and the logic's own bench and flow are not built
yet, so `make model`, `make tester` and `make datasheet` do not exist. signoff/pending lists them
with every figure not yet met.

Design failures met on the way are in doc/failures.rst, the noise breakdown in doc/noise.rst,
the crossings in doc/crossings.rst, and the review of the plan in doc/design_review.rst.
