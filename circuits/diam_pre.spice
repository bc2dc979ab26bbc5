* Diam precharge buffer: drives both inputs to vicm while pre is high, off while pre is low

.subckt diam_pre_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends diam_pre_inv

.subckt diam_pre_src d g vdd vss
XR vdd s vss sky130_fd_pr__res_high_po w=0.35 l=300
XM d g s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends diam_pre_src

.subckt diam_pre vdd vss inp inn vicm pre vbp vbn
Xipre pre preb vdd vss diam_pre_inv
* Two stages: a PMOS pair, whose output stays below its tail, drives an NMOS common-source
* device into a 1:10 PMOS mirror, so the output current runs from zero to about a milliamp and
* the buffer can stop charging once the inputs reach vicm. The 100 nF coupling capacitors make
* the output node the dominant pole.
Xtail_b0 tail_bs vbp vdd vss diam_pre_src
Xtail_b1 tail_bs vbp vdd vss diam_pre_src
XPb_en tail_b preb tail_bs vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb_a dio_b vicm tail_b tail_b sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPb_b gate_b vbuf tail_b tail_b sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb_d dio_b dio_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb_o gate_b dio_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb_off dio_b preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNb_goff gate_b preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second stage: lvt, so that it is well on with gate_b at its lowest ceiling, a Vsg above
* inputs still near vss; ten times its current goes into vbuf
XNb_cs pd_b gate_b vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPb_d pd_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPb_m vbuf pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 1 uA sink, so that the output can also come down
XNb_snk snk_b vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb_en vbuf pre snk_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNpre_p inp pre vbuf vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNpre_n inn pre vbuf vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends diam_pre
