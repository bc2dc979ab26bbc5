* Diam precharge buffer: class-AB follower that drives both inputs to vicm while pre is high

.subckt diam_pre_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends diam_pre_inv

.subckt diam_pre_src d g vdd vss
XR vdd s vss sky130_fd_pr__res_high_po w=0.35 l=300
XM d g s vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends diam_pre_src

* The loop is split at the output stage (out to vbuf) so that a loop-gain bench can open it;
* diam_pre closes it. vbn is not used: every current here counts units of vbp, so the fold
* balance below tracks the tail over corners.
.subckt diam_pre_amp vdd vss inp inn vicm pre vbp out vbuf
Xipre pre preb vdd vss diam_pre_inv
Xion on off vdd vss diam_pre_inv

* unit sources: tail 2 uA, fold sinks 1.5 uA, NMOS class-AB reference 0.5 uA
Xtail0 tail_s vbp vdd vss diam_pre_src
Xtail1 tail_s vbp vdd vss diam_pre_src
Xtail2 tail_s vbp vdd vss diam_pre_src
Xtail3 tail_s vbp vdd vss diam_pre_src
Xsref0 sref_s vbp vdd vss diam_pre_src
Xsref1 sref_s vbp vdd vss diam_pre_src
Xsref2 sref_s vbp vdd vss diam_pre_src
Xnref0 nref_s vbp vdd vss diam_pre_src
XPen_t tail off tail_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPen_s vs off sref_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPen_n vabn off nref_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pairs, the sensed input (fb) on the side of the diode
* 40 um2 a device for offset. The NMOS pair is for a vicm dragged up towards vdd: inputs left
* at vdd pull vicm to about 1.6 V through the bias resistors, above the PMOS pair's range. It
* draws current only when the tail rises that far, through Psw, which is long and narrow so
* that its leakage at the normal level leaves the NMOS pair off; fed all the time it added
* 2 to 4 mV of offset through the mirror.
XP1a fold_a fb tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP1b fold_b ref tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN1a da fb ntail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN1b gp ref ntail vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPsw nd vs tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNnd nd nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNt ntail nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold sinks and cascodes
* Sinks long, in strong inversion, so that their mismatch enters the input weakly. Both sides
* are cascoded from the sink gate: with one side open the sinks sat at 0.18 and 0.59 V and
* the offset was 6.4 mV.
XNsd vs vs vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNsa fold_a vs vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNsb fold_b vs vss vss sky130_fd_pr__nfet_01v8 w=6 l=8 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNca da vs fold_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcb gn vs fold_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror into the PMOS gate
* lvt, because with the NMOS pair on it carries up to 2.5 uA; a regular-Vt mirror pulled da
* down to 0.66 V there. Its diode also sits near the output device's Vsg, which matches the
* two drains.
XPma da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPmb gp da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* class-AB control between the output gates
* The quiescent branch current of 0.5 uA splits between the two; the references below run at
* their current density.
XMabp gn vabp gp gp sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMabn gp vabn gn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* translinear references
* Vsg(Mp) + Vsg(Mabp) and Vgs(Mn) + Vgs(Mabn) equal the stacks below, so the output devices
* idle at 40 times the 0.5 uA references, about 20 uA.
XMn_r rn rn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMabn_r vabn vabn rn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp_r rp rp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMabp_r vabp vabp rp rp sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNrp vabp vs vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output
* It must source 1.2 mA with 1.06 V across it at ss and 1.62 V, and sink 2.5 mA with vicm
* across it when both inputs start at vdd. The PMOS is lvt: a regular one at ss, 1.62 V and
* 0 C took a Vsg that left 30 mV for the class-AB control, and the idle current fell to 9 uA.
* Miller caps of about 1 pF a gate; the 100 nF with 1 kOhm load looks resistive above 1.6 kHz.
XMp out gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29 as=29 pd=200.6 ps=200.6
XMn out gn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=1 ad=17.4 as=17.4 pd=120.6 ps=120.6
XCcp gp out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XCcn gn out sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* off state
* Gates to their rails, references to off. The output is left floating, because pulling it
* to a rail kicked vicm by 30 mV through the pair's gates at the release.
XNoff_s vs off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNoff_n vabn off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPoff_p vabp on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPoff_gp gp on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNoff_gn gn off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference and sense switches
* Transmission gates, so that they pass a vicm or an input near vdd. They open on the edge
* of on, before the amplifier shuts down, so its shutdown reaches neither vicm nor the
* inputs. The sensed input is inp alone; the two branches are alike and carry no current at
* the end of the charge.
XNref vicm on ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPref vicm off ref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNsense inp on fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPsense inp off fb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input switches and their slow gate
* on falls over about 100 ns through the long pull-down, and the amplifier's off controls
* follow it. With a fast edge the 80 um of switch gate on each input put a 33 mV step on
* inp, which is 1 kOhm and a few pF at that speed. Each input has two switches in series, and
* the node between goes to vdd when off, so both see a gate 0.5 V below their lower terminal
* and nothing leaks into the inputs; the output can then float.
XPgate on preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNgate on preb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNin_p inp on mid_p vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNout_p mid_p on vbuf vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPmid_p mid_p on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNin_n inn on mid_n vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XNout_n mid_n on vbuf vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XPmid_n mid_n on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends diam_pre_amp

.subckt diam_pre vdd vss inp inn vicm pre vbp vbn
Xamp vdd vss inp inn vicm pre vbp vbuf vbuf diam_pre_amp
.ends diam_pre
