* Diam transconductor core: the FVF pair, M2 to M4 and the R1 ladder with its tap switches
* This is the drawn cell. The FVF loop is open at its pins (y to yg) and is closed by diam_gm,
* so that a loop-gain bench can break it on the extracted netlist too.

* ladder segments of project units
.subckt diam_gm_r7 a b vss
XR0 a n1 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR1 n1 n2 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR2 n2 n3 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR3 n3 n4 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR4 n4 n5 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR5 n5 n6 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR6 n6 b vss sky130_fd_pr__res_high_po w=4 l=2.4
.ends diam_gm_r7

.subckt diam_gm_r10 a b vss
XR0 a n1 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR1 n1 n2 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR2 n2 n3 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR3 n3 n4 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR4 n4 n5 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR5 n5 n6 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR6 n6 n7 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR7 n7 n8 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR8 n8 n9 vss sky130_fd_pr__res_high_po w=4 l=2.4
XR9 n9 b vss sky130_fd_pr__res_high_po w=4 l=2.4
.ends diam_gm_r10

* tap switch pair: force from f, sense from x
* The force switch carries M2's whole current, up to 37 uA at full scale and full bias. Its drop
* adds to the force node's excursion under the feeds, so it is lvt and wide: the regular 2/4 um
* pair took 20 mV more of that room at ss, 1.62 V, 0 C, and THD there was -58.7 dB against -73.9.
.subckt diam_gm_tap f x tap sel selb vdd vss
XNf f sel tap vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPf f selb tap vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* sense switch under 250 Ohm over the whole tap swing
* It carries no bias current, but its thermal noise is in series with the input. lvt devices,
* because near 0.9 V at ss, 1.62 V, 0 C both regular devices are held off by body effect and
* a 32/64 um pair of them reached 5 kOhm; these reach 183 Ohm there.
XNs x sel tap vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XPs x selb tap vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=1 ad=27.84 as=27.84 pd=192.58 ps=192.58
.ends diam_gm_tap

.subckt diam_gm_core vdd vss inp inn x_p x_n y_p y_n yg_p yg_n f_p f_n sum_p sum_n rep_p rep_n vbn
+ sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4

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

* M2 force devices, 600 um2 in weak inversion, not degenerated
* Eight units of W/L 3 at 3 uA idle, the current density of the 20 kOhm ladder, so y sits where
* it did. Long rather than wide, so that their gate y sits high enough above vss for
* the sink legs and their 0.15 V of degeneration at ff. At W/L 12 the sinks had 0.14 V across
* them at ff and idle, near the bottom of weak-inversion saturation, so their current followed
* y, which swings about 3 times the input at 15 dB; that cost 0.08 dB of gain there.
* M2, M3 and M4 are cascoded from vbn, so their drains sit at one voltage whatever x does.
XM2_p0 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_p1 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_p2 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_p3 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_p4 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_p5 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_p6 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_p7 d2_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2c_p f_p vbn d2_p vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XM2_n0 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_n1 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_n2 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_n3 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_n4 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_n5 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_n6 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2_n7 d2_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM2c_n f_n vbn d2_n vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6

* M3 output copies into the summing nodes
XM3_p0 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_p1 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_p2 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_p3 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_p4 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_p5 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_p6 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_p7 d3_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3c_p sum_p vbn d3_p vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6
XM3_n0 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_n1 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_n2 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_n3 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_n4 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_n5 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_n6 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3_n7 d3_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM3c_n sum_n vbn d3_n vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 nf=1 ad=34.8 as=34.8 pd=240.6 ps=240.6

* M4 replicas, an eighth of M2, so diam_env sees the replica currents of the 20 kOhm ladder
XM4_p d4_p yg_p vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4c_p rep_p vbn d4_p vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4_n d4_n yg_n vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XM4c_n rep_n vbn d4_n vss sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* FVF compensation, Miller across M2 with a zero-nulling resistor
* In common mode the ladder carries no current, so x and y are both high-impedance nodes and
* the loop needs the pole splitting that this gives. The common-mode loop at full bias is the
* worst case. A 30 um resistor left it 45.8 degrees on the extracted core at fast, hot, 1.62 V;
* at 5 um the zero sits well above the crossover. With M2 doubled the same values give 58.9
* degrees at worst on the extracted core (ff_1v98_70c), so they are kept.
XRz_p y_p cz_p vss sky130_fd_pr__res_high_po w=0.35 l=5
XCc_p cz_p f_p sky130_fd_pr__cap_mim_m3_1 w=45 l=45
XRz_n y_n cz_n vss sky130_fd_pr__res_high_po w=0.35 l=5
XCc_n cz_n f_n sky130_fd_pr__cap_mim_m3_1 w=45 l=45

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

.ends diam_gm_core
