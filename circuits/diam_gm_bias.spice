* Diam transconductor bias: sources, sinks, feeds, cancel sources and vicm

* 0.5 uA unit source, 0.15 V across its degeneration
* W/L of 4 at 64 um2, so that it runs near weak inversion and stays saturated with little
* headroom: its output conductance at the swinging M1 source and force nodes goes straight
* into the output current. At W/L 1 the top sources of one side gave 16 nA of HD3 against
* 6.25 uA of signal at fast, hot, 1.62 V, with 0.14 to 0.16 V across the device at the peak.
.subckt diam_gm_src d g vdd vss
XR vdd s vss sky130_fd_pr__res_high_po w=0.35 l=300
XM d g s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends diam_gm_src

* boost unit, 4.25 uA at full bias with about 0.1 V across 24 um of res_high_po
* W/L of 30, near weak inversion for headroom at the force node, and 6 um long, because its
* output resistance loads the force node and sets gain error and distortion at 3 dB. Less
* degeneration gives the force node more room at 1.62 V and 70 C; more keeps the output
* resistance up at 1.62 V and 0 C, so the value balances the two corners.
.subckt diam_gm_boost d g vdd vss
XR vdd s vss sky130_fd_pr__res_high_po w=0.35 l=24
XM d g s vdd sky130_fd_pr__pfet_01v8_lvt w=180 l=6 nf=1 ad=52.2 as=52.2 pd=360.58 ps=360.58
.ends diam_gm_boost

* M1 drain sink leg, 0.5 uA with 0.15 V across its degeneration
* Its noise enters the output current directly, so it is degenerated rather than cascoded. The
* device sits in weak inversion to keep the stack under the M2 gate voltage at ff.
.subckt diam_gm_sink d g vss
XM d g s vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR s vss vss sky130_fd_pr__res_high_po w=0.35 l=330
.ends diam_gm_sink

.subckt diam_gm_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends diam_gm_inv

.subckt diam_gm_bias vdd vss inp inn x_p x_n y_p y_n f_p f_n sum_p sum_n ibst vbn
+ sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vicm vbp

* control complements
Xi0 sel0 selb0 vdd vss diam_gm_inv
Xi1 sel1 selb1 vdd vss diam_gm_inv
Xi2 sel2 selb2 vdd vss diam_gm_inv
Xi3 sel3 selb3 vdd vss diam_gm_inv
Xi4 sel4 selb4 vdd vss diam_gm_inv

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

* M2 feeds, 3 uA plus four times the boost
Xfeed_p0 f_p vbp vdd vss diam_gm_src
Xfeed_p1 f_p vbp vdd vss diam_gm_src
Xfeed_p2 f_p vbp vdd vss diam_gm_src
Xfeed_p3 f_p vbp vdd vss diam_gm_src
Xfeed_p4 f_p vbp vdd vss diam_gm_src
Xfeed_p5 f_p vbp vdd vss diam_gm_src
Xfeedb_p0 f_p ibst vdd vss diam_gm_boost
Xfeedb_p1 f_p ibst vdd vss diam_gm_boost
Xfeedb_p2 f_p ibst vdd vss diam_gm_boost
Xfeedb_p3 f_p ibst vdd vss diam_gm_boost
Xfeed_n0 f_n vbp vdd vss diam_gm_src
Xfeed_n1 f_n vbp vdd vss diam_gm_src
Xfeed_n2 f_n vbp vdd vss diam_gm_src
Xfeed_n3 f_n vbp vdd vss diam_gm_src
Xfeed_n4 f_n vbp vdd vss diam_gm_src
Xfeed_n5 f_n vbp vdd vss diam_gm_src
Xfeedb_n0 f_n ibst vdd vss diam_gm_boost
Xfeedb_n1 f_n ibst vdd vss diam_gm_boost
Xfeedb_n2 f_n ibst vdd vss diam_gm_boost
Xfeedb_n3 f_n ibst vdd vss diam_gm_boost

* cancel sources, copies of the feeds
Xcan_p0 sum_p vbp vdd vss diam_gm_src
Xcan_p1 sum_p vbp vdd vss diam_gm_src
Xcan_p2 sum_p vbp vdd vss diam_gm_src
Xcan_p3 sum_p vbp vdd vss diam_gm_src
Xcan_p4 sum_p vbp vdd vss diam_gm_src
Xcan_p5 sum_p vbp vdd vss diam_gm_src
Xcanb_p0 sum_p ibst vdd vss diam_gm_boost
Xcanb_p1 sum_p ibst vdd vss diam_gm_boost
Xcanb_p2 sum_p ibst vdd vss diam_gm_boost
Xcanb_p3 sum_p ibst vdd vss diam_gm_boost
Xcan_n0 sum_n vbp vdd vss diam_gm_src
Xcan_n1 sum_n vbp vdd vss diam_gm_src
Xcan_n2 sum_n vbp vdd vss diam_gm_src
Xcan_n3 sum_n vbp vdd vss diam_gm_src
Xcan_n4 sum_n vbp vdd vss diam_gm_src
Xcan_n5 sum_n vbp vdd vss diam_gm_src
Xcanb_n0 sum_n ibst vdd vss diam_gm_boost
Xcanb_n1 sum_n ibst vdd vss diam_gm_boost
Xcanb_n2 sum_n ibst vdd vss diam_gm_boost
Xcanb_n3 sum_n ibst vdd vss diam_gm_boost

* input bias, about 500 kOhm a side
XRb_p inp vicm vss sky130_fd_pr__res_high_po w=0.35 l=500
XRb_n inn vicm vss sky130_fd_pr__res_high_po w=0.35 l=500

* vicm: replica input leg at M1 density
* x must sit in a window from y plus M1's drain swing up to vdd less the top source's drop.
* The replica holds x_r - y_r at 7/15 of vdd - y_r, by ratios of res_high_po units alone, so
* x follows the M2 threshold and the supply but not the sheet resistance. A level shift of a
* mirrored current through a resistor moved x by 53 mV between the resistor corners. 7/15
* balances the room under M1's cascode at the negative peak against the room under the top
* sources and feeds at the positive peak: at 5/11 thd read -63.3 dB at ff, 1.62 V, 70 C with low
* resistors, and at 9/19 -64.8 dB at ss_1v62_0c.
Xtop_r0 x_r vbp vdd vss diam_gm_src
Xtop_r1 x_r vbp vdd vss diam_gm_src
Xtop_r2 x_r vbp vdd vss diam_gm_src
XM1_r m_r vicm x_r x_r sky130_fd_pr__pfet_01v8_lvt w=25 l=4 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
XM1c_r y_r vicm m_r x_r sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 nf=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XM2_r y_r y_r vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58

* x_r to y_r in 20 units, tapped 15 units above y_r; 0.15 uA that M1_r does not carry
XRs1 x_r r1 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs5 r4 s_r vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs6 s_r r6 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs10 r9 r10 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs11 r10 r11 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs12 r11 r12 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs13 r12 r13 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs14 r13 r14 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs15 r14 r15 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs16 r15 r16 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs17 r16 r17 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs18 r17 r18 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs19 r18 r19 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRs20 r19 y_r vss sky130_fd_pr__res_high_po w=0.35 l=200

* replica error amplifier, output on vicm
Xtail_v tail_v vbp vdd vss diam_gm_src
XPv_a vicm s_r tail_v tail_v sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPv_b dio_v lvl tail_v tail_v sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* its reference, 7 units of 20 from the replica's M2 gate towards vdd
* The divider's 0.3 uA adds to the replica diode's current and is part of the setting.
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
XRl11 l10 l11 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl12 l11 l12 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl13 l12 lvl vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl14 lvl l14 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl15 l14 l15 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl16 l15 l16 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl17 l16 l17 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl18 l17 l18 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl19 l18 l19 vss sky130_fd_pr__res_high_po w=0.35 l=200
XRl20 l19 y_r vss sky130_fd_pr__res_high_po w=0.35 l=200
XCl lvl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XNv_d dio_v dio_v vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNv_o vicm dio_v vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCv vicm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wire loads (estimate)
Cw_vicm vicm vss 10f
Cw_vbp vbp vss 30f
.ends diam_gm_bias
