* Diam start-up path: holds the precharge on for a millisecond once vicm has fallen to vss

.subckt diam_start_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends diam_start_inv

.subckt diam_start_nand a b y vdd vss
XNa y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNb m b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends diam_start_nand

* inverting Schmitt trigger for the slow timer ramp, with its feedback on the NMOS side only
* A PMOS feedback device as well makes the trigger a latch at a low supply even with its input
* at vss. Its falling threshold sits above the one that ends the hold. The input devices are
* long, because they conduct across the supply while the ramp sits near the threshold.
.subckt diam_start_schmitt a y vdd vss
XP1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 y a p1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN2 y a n1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XN3 vdd y n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends diam_start_schmitt

* 0.5 uA unit source, as in diam_gm_bias
.subckt diam_start_src d g vdd vss
XR vdd s vss sky130_fd_pr__res_high_po w=0.35 l=300
XM d g s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends diam_start_src

.subckt diam_start vdd vss vicm vbp vbn pre pren

* reference, 2 of 16 units above vss (vdd/8)
XRr1 vdd r1 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr8 r7 r8 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr9 r8 r9 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr10 r9 r10 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr11 r10 r11 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr12 r11 r12 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr13 r12 r13 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr14 r13 ref vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr15 ref r15 vss sky130_fd_pr__res_high_po w=0.35 l=500
XRr16 r15 vss vss sky130_fd_pr__res_high_po w=0.35 l=500

* vicm-low comparator: PMOS pair on one unit, the vicm side's current against a second unit
* The pair has diode loads and the comparison is made in current at ok, so ok is the only
* high-impedance node, as in an inverter. The second unit only draws current while vicm is low,
* so the idle cost is the pair's tail and the reference string.
Xtail tail vbp vdd vss diam_start_src
XPa da vicm tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPb db ref tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNa da da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNb db db vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* twice the diode, so that ok falls once the vicm side carries half the tail
XNc0 ok da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc1 ok da vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xload ok vbp vdd vss diam_start_src
Xidet ok det vdd vss diam_start_inv

* timer: the hold lasts while t is above about 0.3 vdd
* The capacitor hangs from vdd, so t rises with the supply and the hold runs at power-up. The
* sink keeps t at vss at any DC point, where the hold is off.
XCt t vdd sky130_fd_pr__cap_mim_m3_1 w=57 l=57
* sink of about 6 nA, five 0.5/20 um devices in series on the 1 uA master's gate
XNt1 t vbn t1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNt2 t1 vbn t2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNt3 t2 vbn t3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNt4 t3 vbn t4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNt5 t4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xst t expired vdd vss diam_start_schmitt

* restart on (detector and timer expired), through a capacitor
* The Schmitt trigger flags the end while t is still above the hold's threshold, so while vicm
* stays low the hold runs on without a gap. expired_d rises at once but falls slowly through a
* 0.5/20 um pull-down, so that the reset pulse outlasts the charge of t to vdd. Without it the
* pulse would end as soon as t crossed the Schmitt trigger's upper threshold. The pull-up's
* drain junction clamps g when the capacitor kicks it above vdd.
Xiexp expired expired_b vdd vss diam_start_inv
XPdl expired_d expired_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNdl expired_d expired_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCd expired_d vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xfire det expired_d fire_b vdd vss diam_start_nand
XCc fire_b g sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XPg g vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPr t g vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pren = pre or hold
* The hold is read from t itself, by an inverter skewed to a low threshold (about 0.3 vdd), and
* not from the Schmitt trigger's output. At a low supply that output is not a clean level, and
* the .op of the chain, which steps the supply up from zero, stalled with pren half on. From t,
* which sits at vss, pren is as firm as pre.
XNtb tb t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPtb tb t vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xipre pre preb vdd vss diam_start_inv
Xor preb tb pren vdd vss diam_start_nand
.ends diam_start
