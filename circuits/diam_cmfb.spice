* diam_cmfb: summing-node common-mode loop

.subckt diam_cmfb vdd vss sum_p sum_n vcm vbn
xota vdd vss sum_p sum_n vcm vbn ctl diam_cmfb_ota
xout vdd vss sum_p sum_n vbn ctl diam_cmfb_out
.ends diam_cmfb

* five-transistor OTA on the sensed common mode
.subckt diam_cmfb_ota vdd vss sum_p sum_n vcm vbn ctl

* common-mode sense, 2 MOhm a side
* Each resistor puts sqrt(4kT/R) into its summing node, which RF turns into output noise,
* so they are kept at 2 MOhm (0.18 uVrms input-referred at 15 dB).
xrsp sum_p scm vss sky130_fd_pr__res_high_po w=0.35 l=2200
xrsn sum_n scm vss sky130_fd_pr__res_high_po w=0.35 l=2200

* 1 uA tail
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
xin_s load scm tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_r ctl vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
xld load load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo ctl load vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole, well below the output amplifier's common-mode loop
xcc vdd ctl sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire loads (estimate)
Cwscm scm vss 5f
Cwtail tail vss 3f
Cwload load vss 3f
.ends diam_cmfb_ota

* correction sources, 1 uA sink and 0 to 2 uA source a side
* Their current noise goes into the summing nodes and out through RF like the signal, so every
* device here is degenerated: a resistor's 4kT/R instead of the device's flicker noise.
.subckt diam_cmfb_out vdd vss sum_p sum_n vbn ctl

* sink bias: 1 uA from vbn, turned round by a PMOS mirror into a sink leg
xbr pbr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbd pbr pbr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm vbs pbr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs vbs vbs vss diam_cmfb_sink

* sinks, 1 uA a side; their shared gate moves both sides together, which the loop rejects
xsk_p sum_p vbs vss diam_cmfb_sink
xsk_n sum_n vbs vss diam_cmfb_sink

* sources, two 0.5 uA units a side at balance
xsr_p1 sum_p ctl vdd vss diam_cmfb_src
xsr_p2 sum_p ctl vdd vss diam_cmfb_src
xsr_n1 sum_n ctl vdd vss diam_cmfb_src
xsr_n2 sum_n ctl vdd vss diam_cmfb_src

* wire loads (estimate)
Cwctl ctl vss 5f
Cwvbs vbs vss 5f
.ends diam_cmfb_out

* 1 uA sink leg, 0.3 V across 300 kOhm
* lvt and wide, so that 0.3 V of degeneration still leaves the leg saturated with the summing
* nodes at 0.45 vdd at ss, 1.62 V
.subckt diam_cmfb_sink d g vss
xm d g s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr s vss vss sky130_fd_pr__res_high_po w=0.35 l=300
.ends diam_cmfb_sink

* 0.5 uA source unit, 0.15 V across 300 kOhm
.subckt diam_cmfb_src d g vdd vss
xr vdd s vss sky130_fd_pr__res_high_po w=0.35 l=300
xm d g s vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends diam_cmfb_src
