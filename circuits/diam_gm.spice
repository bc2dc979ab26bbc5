* Diam transconductor: PMOS flipped-voltage-follower pair on a switched res_high_po ladder

* 0.5 uA unit source, 0.15 V across its degeneration
* Wide and long, so that it stays saturated with little headroom: its output conductance at the
* swinging M1 source and force nodes goes straight into the output current.
.subckt diam_gm_src d g vdd vss
XR vdd s vss sky130_fd_pr__res_high_po w=0.35 l=300
XM d g s vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends diam_gm_src

* boost unit, 4.25 uA at full bias with 0.15 V across 35 kOhm
* Long channel, because its output resistance loads the force node and sets gain error at 3 dB.
.subckt diam_gm_boost d g vdd vss
XR vdd s vss sky130_fd_pr__res_high_po w=0.35 l=35
XM d g s vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 nf=1 ad=37.12 as=37.12 pd=256.58 ps=256.58
.ends diam_gm_boost

* M1 drain sink leg, 0.5 uA with 0.15 V across its degeneration
* Its noise enters the output current directly, so it is degenerated rather than cascoded. The
* device sits in weak inversion to keep the stack under the M2 gate voltage at ff.
.subckt diam_gm_sink d g vss
XM d g s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR s vss vss sky130_fd_pr__res_high_po w=0.35 l=330
.ends diam_gm_sink

* ladder segments of project units
.subckt diam_gm_r7 a b vss
XR0 a n1 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR1 n1 n2 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR2 n2 n3 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR3 n3 n4 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR4 n4 n5 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR5 n5 n6 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR6 n6 b vss sky130_fd_pr__res_high_po w=2 l=2.4
.ends diam_gm_r7

.subckt diam_gm_r10 a b vss
XR0 a n1 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR1 n1 n2 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR2 n2 n3 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR3 n3 n4 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR4 n4 n5 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR5 n5 n6 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR6 n6 n7 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR7 n7 n8 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR8 n8 n9 vss sky130_fd_pr__res_high_po w=2 l=2.4
XR9 n9 b vss sky130_fd_pr__res_high_po w=2 l=2.4
.ends diam_gm_r10

* tap switch pair: force from f, sense from x
.subckt diam_gm_tap f x tap sel selb vdd vss
XNf f sel tap vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPf f selb tap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sense switch under 500 Ohm over the whole tap swing
* It carries no bias current, but its thermal noise is in series with the input; at ss, 1.62 V
* its on-resistance at the top of the tap swing is several times the typical.
XNs x sel tap vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPs x selb tap vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends diam_gm_tap

.subckt diam_gm_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends diam_gm_inv

* The FVF loop is closed outside the core (y to yg) so that a loop-gain bench can open it.
.subckt diam_gm_core vdd vss inp inn sum_p sum_n rep_p rep_n ibst vbn sel0 sel1 sel2 sel3 sel4 pre
+ x_p x_n y_p y_n yg_p yg_n vicm

* control complements
Xi0 sel0 selb0 vdd vss diam_gm_inv
Xi1 sel1 selb1 vdd vss diam_gm_inv
Xi2 sel2 selb2 vdd vss diam_gm_inv
Xi3 sel3 selb3 vdd vss diam_gm_inv
Xi4 sel4 selb4 vdd vss diam_gm_inv
Xipre pre preb vdd vss diam_gm_inv

* PMOS reference, 1 uA from vbn into two units
XNref vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref0 vbp vbp vdd vss diam_gm_src
Xref1 vbp vbp vdd vss diam_gm_src

* sink bias, one unit into a sink leg
* Top source and sink then both count units of vbp, so they track over corners.
Xsb vbs vbp vdd vss diam_gm_src
Xsb_d vbs vbs vss diam_gm_sink

* boost diode on ibst
Xbd ibst ibst vdd vss diam_gm_boost

* M1 top sources, 4 uA a side
Xtop_p0 x_p vbp vdd vss diam_gm_src
Xtop_p1 x_p vbp vdd vss diam_gm_src
Xtop_p2 x_p vbp vdd vss diam_gm_src
Xtop_p3 x_p vbp vdd vss diam_gm_src
Xtop_p4 x_p vbp vdd vss diam_gm_src
Xtop_p5 x_p vbp vdd vss diam_gm_src
Xtop_p6 x_p vbp vdd vss diam_gm_src
Xtop_p7 x_p vbp vdd vss diam_gm_src
Xtop_n0 x_n vbp vdd vss diam_gm_src
Xtop_n1 x_n vbp vdd vss diam_gm_src
Xtop_n2 x_n vbp vdd vss diam_gm_src
Xtop_n3 x_n vbp vdd vss diam_gm_src
Xtop_n4 x_n vbp vdd vss diam_gm_src
Xtop_n5 x_n vbp vdd vss diam_gm_src
Xtop_n6 x_n vbp vdd vss diam_gm_src
Xtop_n7 x_n vbp vdd vss diam_gm_src

* M1 pair, 100 um2 each for flicker noise
* The wide upper half shares the gate and sits about 0.1 V above in source, so it cascodes
* M1 while tracking the input swing. One well on x.
XM1_p0 m_p inp x_p x_p sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1_p1 m_p inp x_p x_p sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1_p2 m_p inp x_p x_p sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1_p3 m_p inp x_p x_p sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1c_p0 y_p inp m_p x_p sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM1c_p1 y_p inp m_p x_p sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM1c_p2 y_p inp m_p x_p sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM1c_p3 y_p inp m_p x_p sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM1_n0 m_n inn x_n x_n sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1_n1 m_n inn x_n x_n sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1_n2 m_n inn x_n x_n sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1_n3 m_n inn x_n x_n sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1c_n0 y_n inn m_n x_n sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM1c_n1 y_n inn m_n x_n sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM1c_n2 y_n inn m_n x_n sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM1c_n3 y_n inn m_n x_n sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6

* M1 drain sinks, 4 uA a side
Xsnk_p0 y_p vbs vss diam_gm_sink
Xsnk_p1 y_p vbs vss diam_gm_sink
Xsnk_p2 y_p vbs vss diam_gm_sink
Xsnk_p3 y_p vbs vss diam_gm_sink
Xsnk_p4 y_p vbs vss diam_gm_sink
Xsnk_p5 y_p vbs vss diam_gm_sink
Xsnk_p6 y_p vbs vss diam_gm_sink
Xsnk_p7 y_p vbs vss diam_gm_sink
Xsnk_n0 y_n vbs vss diam_gm_sink
Xsnk_n1 y_n vbs vss diam_gm_sink
Xsnk_n2 y_n vbs vss diam_gm_sink
Xsnk_n3 y_n vbs vss diam_gm_sink
Xsnk_n4 y_n vbs vss diam_gm_sink
Xsnk_n5 y_n vbs vss diam_gm_sink
Xsnk_n6 y_n vbs vss diam_gm_sink
Xsnk_n7 y_n vbs vss diam_gm_sink

* M2 force devices, 300 um2 in weak inversion, not degenerated
* Long rather than wide (W/L of 3 each), so that their gate y sits high enough above vss for
* the sink legs and their 0.15 V of degeneration at ff. At W/L 12 the sinks had 0.14 V across
* them at ff and idle, near the bottom of weak-inversion saturation, so their current followed
* y, which swings about 3 times the input at 15 dB; that cost 0.08 dB of gain there.
* M2, M3 and M4 are cascoded from vbn, so their drains sit at one voltage whatever x does.
XM2_p0 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_p1 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_p2 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_p3 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2c_p f_p vbn d2_p vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XM2_n0 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_n1 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_n2 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_n3 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2c_n f_n vbn d2_n vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6

* M3 output copies into the summing nodes
XM3_p0 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_p1 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_p2 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_p3 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3c_p sum_p vbn d3_p vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XM3_n0 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_n1 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_n2 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_n3 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3c_n sum_n vbn d3_n vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6

* M4 replicas, a quarter of M2
XM4_p d4_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4c_p rep_p vbn d4_p vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4_n d4_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4c_n rep_n vbn d4_n vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* FVF compensation, Miller across M2 with a zero-nulling resistor
* In common mode the ladder carries no current, so x and y are both high-impedance nodes and
* the loop needs the pole splitting that this gives.
XRz_p y_p cz_p vss sky130_fd_pr__res_high_po w=0.35 l=30
XCc_p cz_p f_p sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRz_n y_n cz_n vss sky130_fd_pr__res_high_po w=0.35 l=30
XCc_n cz_n f_n sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* M2 feeds, 1.5 uA plus twice the boost
Xfeed_p0 f_p vbp vdd vss diam_gm_src
Xfeed_p1 f_p vbp vdd vss diam_gm_src
Xfeed_p2 f_p vbp vdd vss diam_gm_src
Xfeedb_p0 f_p ibst vdd vss diam_gm_boost
Xfeedb_p1 f_p ibst vdd vss diam_gm_boost
Xfeed_n0 f_n vbp vdd vss diam_gm_src
Xfeed_n1 f_n vbp vdd vss diam_gm_src
Xfeed_n2 f_n vbp vdd vss diam_gm_src
Xfeedb_n0 f_n ibst vdd vss diam_gm_boost
Xfeedb_n1 f_n ibst vdd vss diam_gm_boost

* cancel sources, copies of the feeds
Xcan_p0 sum_p vbp vdd vss diam_gm_src
Xcan_p1 sum_p vbp vdd vss diam_gm_src
Xcan_p2 sum_p vbp vdd vss diam_gm_src
Xcanb_p0 sum_p ibst vdd vss diam_gm_boost
Xcanb_p1 sum_p ibst vdd vss diam_gm_boost
Xcan_n0 sum_n vbp vdd vss diam_gm_src
Xcan_n1 sum_n vbp vdd vss diam_gm_src
Xcan_n2 sum_n vbp vdd vss diam_gm_src
Xcanb_n0 sum_n ibst vdd vss diam_gm_boost
Xcanb_n1 sum_n ibst vdd vss diam_gm_boost

* R1 string, half from the centre: 17, 7, 10, 14, 20 units
Xr_p0 mid a_p1 vss diam_gm_r10
Xr_p1 a_p1 t4_p vss diam_gm_r7
Xr_p2 t4_p t3_p vss diam_gm_r7
Xr_p3 t3_p t2_p vss diam_gm_r10
Xr_p4 t2_p a_p2 vss diam_gm_r7
Xr_p5 a_p2 t1_p vss diam_gm_r7
Xr_p6 t1_p a_p3 vss diam_gm_r10
Xr_p7 a_p3 t0_p vss diam_gm_r10
Xr_n0 mid a_n1 vss diam_gm_r10
Xr_n1 a_n1 t4_n vss diam_gm_r7
Xr_n2 t4_n t3_n vss diam_gm_r7
Xr_n3 t3_n t2_n vss diam_gm_r10
Xr_n4 t2_n a_n2 vss diam_gm_r7
Xr_n5 a_n2 t1_n vss diam_gm_r7
Xr_n6 t1_n a_n3 vss diam_gm_r10
Xr_n7 a_n3 t0_n vss diam_gm_r10

* tap switches
Xs0_p f_p x_p t0_p sel0 selb0 vdd vss diam_gm_tap
Xs1_p f_p x_p t1_p sel1 selb1 vdd vss diam_gm_tap
Xs2_p f_p x_p t2_p sel2 selb2 vdd vss diam_gm_tap
Xs3_p f_p x_p t3_p sel3 selb3 vdd vss diam_gm_tap
Xs4_p f_p x_p t4_p sel4 selb4 vdd vss diam_gm_tap
Xs0_n f_n x_n t0_n sel0 selb0 vdd vss diam_gm_tap
Xs1_n f_n x_n t1_n sel1 selb1 vdd vss diam_gm_tap
Xs2_n f_n x_n t2_n sel2 selb2 vdd vss diam_gm_tap
Xs3_n f_n x_n t3_n sel3 selb3 vdd vss diam_gm_tap
Xs4_n f_n x_n t4_n sel4 selb4 vdd vss diam_gm_tap

* input bias, about 500 kOhm a side
XRb_p inp vicm vss sky130_fd_pr__res_high_po w=0.35 l=500
XRb_n inn vicm vss sky130_fd_pr__res_high_po w=0.35 l=500

* vicm: replica input leg at M1 density
* Its source runs about 0.2 V above 0.45 vdd, the level at which diam_cmfb holds the summing
* nodes, which keeps M1 saturated at the negative peak of a full-scale swing at ss. At ss the
* top of x's window, under the top sources, is the narrower side, and the error amplifier's
* systematic offset lifts x by about 7 mV, so XRoff is 185 um long rather than 200:
* x about 17 mV lower took thd at ss from -59.7 to -63.5 dB.
Xtop_r0 x_r vbp vdd vss diam_gm_src
Xtop_r1 x_r vbp vdd vss diam_gm_src
Xtop_r2 x_r vbp vdd vss diam_gm_src
XM1_r m_r vicm x_r x_r sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1c_r y_r vicm m_r x_r sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM2_r y_r y_r vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XRoff x_r s_r vss sky130_fd_pr__res_high_po w=0.35 l=185
XNoff s_r vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica error amplifier, output on vicm
Xtail_v tail_v vbp vdd vss diam_gm_src
XPv_a vicm s_r tail_v tail_v sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPv_b dio_v lvl tail_v tail_v sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* its reference, 0.45 vdd from a divider of 9 units over 11
* The summing nodes sit at this level in normal operation, but sensing them instead closed a
* positive loop at full bias: summing nodes high, vicm and x up to vdd, the top sources and so
* M1, M2 and M3 off, and the cancel sources holding the summing nodes high.
XRl1 vdd l1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl2 l1 l2 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl3 l2 l3 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl4 l3 l4 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl5 l4 l5 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl6 l5 l6 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl7 l6 l7 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl8 l7 l8 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl9 l8 l9 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl10 l9 l10 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl11 l10 lvl vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl12 lvl l12 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl13 l12 l13 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl14 l13 l14 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl15 l14 l15 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl16 l15 l16 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl17 l16 l17 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl18 l17 l18 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl19 l18 l19 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl20 l19 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
XCl lvl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XNv_d dio_v dio_v vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNv_o vicm dio_v vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCv vicm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* precharge buffer, on only while pre is high
* Two stages: a PMOS pair, whose output stays below its tail, drives an NMOS common-source
* device into a 1:10 PMOS mirror, so the output current runs from zero to about a milliamp and
* the buffer can stop charging once the inputs reach vicm. The 100 nF coupling capacitors make
* the output node the dominant pole.
Xtail_b0 tail_bs vbp vdd vss diam_gm_src
Xtail_b1 tail_bs vbp vdd vss diam_gm_src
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

* wire loads (estimate)
Cw_x_p x_p vss 20f
Cw_x_n x_n vss 20f
Cw_f_p f_p vss 20f
Cw_f_n f_n vss 20f
Cw_m_p m_p vss 10f
Cw_m_n m_n vss 10f
Cw_y_p y_p vss 10f
Cw_y_n y_n vss 10f
Cw_yg_p yg_p vss 15f
Cw_yg_n yg_n vss 15f
Cw_inp inp vss 15f
Cw_inn inn vss 15f
Cw_vicm vicm vss 10f
Cw_vbp vbp vss 30f
.ends diam_gm_core

.subckt diam_gm vdd vss inp inn sum_p sum_n rep_p rep_n ibst vbn sel0 sel1 sel2 sel3 sel4 pre
Xcore vdd vss inp inn sum_p sum_n rep_p rep_n ibst vbn sel0 sel1 sel2 sel3 sel4 pre
+ x_p x_n y_p y_n y_p y_n vicm diam_gm_core
.ends diam_gm
