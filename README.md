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

Every figure below is from the schematic (no layout is drawn yet), at tt_1v80_27c, from
`signoff sim signoff/diam.toml BENCH --corner tt_1v80_27c` runs on this design (run folders
s3.BENCH.tt_1v80_27c, not committed); the mismatch rows ran 40 fixed-seed samples
(`--samples 40`). One chain transient takes about a minute on one core. The slow and fast
corners are judged by `signoff run`, and doc/failures.rst gives their figures where a change
was made for them.

| row | figure | limit | tt, schematic |
|---|---|---|---|
| chain_tt | whole chain with its logic, worst gain error of the five settings | ±0.25 dB | -0.0502 dB |
| noise | input noise, 20 Hz to 20 kHz, 15 dB, idle | ≤ 7 uVrms | 6.67 uVrms |
| thd | 3 dB, 1.6 Vpp differential output | ≤ -60 dB | -75.19 dB |
| gain_idle | worst gain error, idle bias | ±0.25 dB | -0.0625 dB |
| gain_full | worst gain error, full bias | ±0.25 dB | 0.0208 dB |
| gain_mc | worst gain error over 40 mismatch samples | ±0.3 dB | -0.2242 dB |
| psrr | lowest PSRR over 40 samples, tmode 0 and 1 | ≥ 50 dB | 70.45 dB |
| offset_mc | largest output offset over 40 samples, tmode 0 and 1 | ±40 mV | -14.83 mV |
| tm_settle | largest deviation from the final gain, 200 us after the tm edge | ≤ 0.1 dB | below 0.0001 dB (printed 0) |
| idle_current | supply current at idle | ≤ 130 uA | 46.46 uA |
| decay | added bias falls to 37% after a full-scale burst | 5 to 20 ms | 8.83 ms |
| startup | outputs, inputs and x settled after power-up | ≤ 2000 us | 161.2 us |
| stb_oa_dm | output amplifier, differential phase margin | ≥ 45 deg | 66.75 deg |
| stb_oa_cm | output amplifier, common-mode phase margin | ≥ 45 deg | 52.39 deg |
| stb_cmfb | summing-node common-mode loop phase margin | ≥ 45 deg | 90.90 deg |
| stb_fvf | FVF loop phase margin, worst setting | ≥ 45 deg | 51.21 deg |
| precharge (own) | inputs against vicm as reset ends | ≤ 20 mV | 4.71 mV |
| atest_normal (own) | test pin in normal mode | ≤ 5 mV | 0.0000017 mV |
| atest_slope (own) | test pin against env in test mode | 0.8 to 1.2 | 0.925 |

The model rows (model_noise, speech_current) and the logic rows (logic_bench, flow_violations,
flow_setup, flow_hold) have no bench yet and stand in signoff/pending.

## Blocks

| block | file | job |
|---|---|---|
| diam_gm | circuits/diam_gm.spice | FVF pair, R1 ladder with force and sense switches, envelope-scaled bias sources, cancel sources, vicm and its precharge buffer |
| diam_env | circuits/diam_env.spice | replica-difference rectifier, peak detector on a MIM hold capacitor, decay sink from vbn, boost current (clamped, forced by tmode) |
| diam_cmfb | circuits/diam_cmfb.spice | five-transistor OTA and correction sources on the summing nodes |
| diam_oa | circuits/diam_oa.spice | two-stage fully differential Miller amplifier, class-AB output, RF, output CMFB, vcm |
| diam_tmux | circuits/diam_tmux.spice | PMOS follower on env and transmission gates to atest |
| diam_ctrl | logic/diam_ctrl.sv | gain decode, tm synchroniser, reset synchroniser, pre |

circuits/diam_core.spice wires the five blocks and holds the master bias diode. The benches in
benches/ include it with the test fixture of benches/include/fixture.inc: two 1 kOhm sources
through 100 nF, 5 pF and 65 kOhm to 0.45·vdd on each output, 1 uA sourced into ibias, vdd
through 1 Ohm and clk through 50 Ohm with 2 ns edges. Transient benches run the logic as its own
RTL through ngspice's d_cosim and Icarus; small-signal benches drive sel, tmode and pre from
sources.

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog, Python 3 with NumPy and pytest, the
sky130A PDK under PDK_ROOT, and `signoff`, the sign-off command installed on the machine, which
runs every bench at every corner and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in signoff/pending.

## Use

Set up and test a fresh clone:

    python3 -m pip install pytest numpy
    make test

| command | what it does |
|---|---|
| `make test` | builds the logic for d_cosim and runs the measurement tests |
| `make sim CORNER=ss_1v62_0c` | runs every bench at one corner through `signoff sim` |
| `make mc` | runs the 40-sample fixed-seed mismatch set of gain, offset and psrr at ss_1v62_0c |
| `make signoff` | `signoff run signoff/diam.toml` |
| `.ci/run` | what CI runs: installs, builds, tests and signs off every configuration |

The model, the layout of diam_gm, the tester procedure, the datasheet and the logic's own bench
and flow are not built yet, so `make model`, `make layout`, `make tester` and `make datasheet`
do not exist. signoff/pending lists them with every figure not yet met.

Design failures met on the way are in doc/failures.rst, and the review of the plan is in
doc/design_review.rst.
