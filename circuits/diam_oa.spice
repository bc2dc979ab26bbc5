* diam_oa: fully differential output amplifier with class-AB second stage

.subckt diam_oa vdd vss sum_p sum_n outp outn vcm vbn
xamp vdd vss sum_p sum_n outp outn vcm vbn diam_oa_amp
xfb outp outn sum_p sum_n vss diam_oa_fb
.ends diam_oa

* amplifier core, output common-mode loop and vcm
.subckt diam_oa_amp vdd vss sum_p sum_n outp outn vcm vbn
xcore vdd vss sum_p sum_n outp outn vcm vbn ocm diam_oa_core
xsense outp outn ocm vss diam_oa_cms
.ends diam_oa_amp

* output common-mode sense
.subckt diam_oa_cms outp outn ocm vss
* 1.1 MOhm a side, bypassed so the sense node does not add a pole in the loop
xrsp outp ocm vss sky130_fd_pr__res_high_po w=0.35 l=1200
xrsn outn ocm vss sky130_fd_pr__res_high_po w=0.35 l=1200
xcsp outp ocm sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcsn outn ocm sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends diam_oa_cms

.subckt diam_oa_core vdd vss sum_p sum_n outp outn vcm vbn ocm

* PMOS bias, 0.5 uA a unit
xmr1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmr3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, 4 uA tail
xmt1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt7 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt8 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 80 um pair: less flicker noise, and a little more gm than at 40 um
xm1p dc_p sum_p tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32
xm1n dc_n sum_n tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=11.6 pd=82.32 ps=82.32

* cascodes, gates on the divider at 0.25*vdd
* Both ends of the cascode window follow the supply, so a tap of the vcm divider keeps the
* lvt pair and the cascodes saturated at every corner without a bias branch.
* The cascodes are 32 um wide for a low VSG, which leaves the pair about 0.21 V of drain at ff,
* 1.62 V, 70 C instead of 0.19 V. The pair's output resistance sets the first stage's DC gain,
* and the amplifier's DC loop gain shows up directly in the chain's gain error.
xm2p gn_p vbc dc_p vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm2n gn_n vbc dc_n vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* class-AB bias stacks, 0.5 uA each
xdp1 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=18.5 l=0.5 nf=1 ad=5.37 as=5.37 pd=37.58 ps=37.58
xdp2 vbpf vbpf dp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 0.5 uA from the long device
xsp vbpf vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn vbnf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2 vbnf vbnf dn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn1 dn dn vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=0.5 nf=1 ad=1.8 as=1.8 pd=12.98 ps=12.98

* second stage, p side
* The top sources are 4 um by 4 um, the W/L of the bias units, for less flicker noise.
* The first-stage sinks are degenerated units: undegenerated, their flicker noise was the
* largest part of the amplifier's input noise after the input pair's gm divides it.
* The whole first-stage sink is the common-mode controlled one. With no fixed sink, a
* cut-off input pair leaves the top source pulling the gates up and the outputs down, which
* brings the summing nodes back into the pair's range instead of latching at vdd.
xtop_p gp_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfp_p gn_p vbpf gp_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn_p gp_p vbnf gn_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_p1 gn_p vcmg vss diam_oa_sink
xcm_p2 gn_p vcmg vss diam_oa_sink
xcm_p3 gn_p vcmg vss diam_oa_sink
xcm_p4 gn_p vcmg vss diam_oa_sink
xcm_p5 gn_p vcmg vss diam_oa_sink
xop_p outp gp_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xon_p outp gn_p vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* Miller capacitors 21 um square with 40 um zero resistors. The smaller capacitors raise the
* loop gain at 3 kHz at ff, 1.62 V, 70 C with high resistors from 54.5 dB (23 um with 22 um
* resistors) to 56.3 dB. The longer resistor moves the zero from about 8 MHz down to about
* 5 MHz at tt, and its phase lead pays for the higher crossover.
xrzn_p gn_p zn_p vss sky130_fd_pr__res_high_po w=0.35 l=40
xccn_p zn_p outp sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xrzp_p gp_p zp_p vss sky130_fd_pr__res_high_po w=0.35 l=40
xccp_p zp_p outp sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* second stage, n side
xtop_n gp_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfp_n gn_n vbpf gp_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfn_n gp_n vbnf gn_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm_n1 gn_n vcmg vss diam_oa_sink
xcm_n2 gn_n vcmg vss diam_oa_sink
xcm_n3 gn_n vcmg vss diam_oa_sink
xcm_n4 gn_n vcmg vss diam_oa_sink
xcm_n5 gn_n vcmg vss diam_oa_sink
xop_n outn gp_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xon_n outn gn_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrzn_n gn_n zn_n vss sky130_fd_pr__res_high_po w=0.35 l=40
xccn_n zn_n outn sky130_fd_pr__cap_mim_m3_1 w=21 l=21
xrzp_n gp_n zp_n vss sky130_fd_pr__res_high_po w=0.35 l=40
xccp_n zp_n outn sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* output common-mode amplifier, 1 uA tail
* The pair is 2 um by 2 um for a lower gm. The common-mode loop crosses near the pole at vcmg
* with its eleven sink gates, and with 21 um Miller capacitors a 4/2 pair left it 50.3 degrees
* at ss, 1.62 V, 0 C with low resistors (55.3 with 2/2). A longer pair starves the tail there.
xct1 ctail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xct2 ctail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1 vcmg ocm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 cref vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcd1 vcmg vcmg vss diam_oa_sink
xcd2 cref cref vss diam_oa_sink

* vcm divider, 9 units over 11, cascode bias 5 units up
xv1 vdd v1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv2 v1 v2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv3 v2 v3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv4 v3 v4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv5 v4 v5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv6 v5 v6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv7 v6 v7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv8 v7 v8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv9 v8 v9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv10 v9 v10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv11 v10 vcm vss sky130_fd_pr__res_high_po w=0.35 l=200
xv12 vcm v12 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv13 v12 v13 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv14 v13 v14 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv15 v14 vbc vss sky130_fd_pr__res_high_po w=0.35 l=200
xv16 vbc v16 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv17 v16 v17 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv18 v17 v18 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv19 v18 v19 vss sky130_fd_pr__res_high_po w=0.35 l=200
xv20 v19 vss vss sky130_fd_pr__res_high_po w=0.35 l=200

* wire loads (estimate)
Cwgnp gn_p vss 3f
Cwgnn gn_n vss 3f
Cwgpp gp_p vss 3f
Cwgpn gp_n vss 3f
Cwtail tail vss 5f
Cwvcm vcm vss 5f
.ends diam_oa_core

* feedback resistors, 96 units a side
.subckt diam_oa_fb outp outn sum_p sum_n vss
* lead capacitors across RF
* They cancel the pole that RF makes with the summing-node capacitance (about 1.3 pF with the
* transconductor). The Miller capacitors set the crossover, so they add about 5 degrees: without
* them stb_oa's differential margin read 65.9 to 74.9 degrees at the four corners against 70.6
* to 79.7 (extracted core).
xcfp outp sum_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcfn outn sum_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* outp to sum_n
xrp1 outp p1 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp2 p1 p2 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp3 p2 p3 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp4 p3 p4 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp5 p4 p5 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp6 p5 p6 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp7 p6 p7 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp8 p7 p8 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp9 p8 p9 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp10 p9 p10 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp11 p10 p11 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp12 p11 p12 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp13 p12 p13 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp14 p13 p14 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp15 p14 p15 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp16 p15 p16 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp17 p16 p17 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp18 p17 p18 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp19 p18 p19 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp20 p19 p20 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp21 p20 p21 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp22 p21 p22 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp23 p22 p23 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp24 p23 p24 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp25 p24 p25 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp26 p25 p26 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp27 p26 p27 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp28 p27 p28 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp29 p28 p29 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp30 p29 p30 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp31 p30 p31 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp32 p31 p32 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp33 p32 p33 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp34 p33 p34 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp35 p34 p35 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp36 p35 p36 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp37 p36 p37 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp38 p37 p38 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp39 p38 p39 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp40 p39 p40 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp41 p40 p41 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp42 p41 p42 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp43 p42 p43 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp44 p43 p44 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp45 p44 p45 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp46 p45 p46 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp47 p46 p47 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp48 p47 p48 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp49 p48 p49 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp50 p49 p50 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp51 p50 p51 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp52 p51 p52 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp53 p52 p53 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp54 p53 p54 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp55 p54 p55 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp56 p55 p56 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp57 p56 p57 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp58 p57 p58 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp59 p58 p59 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp60 p59 p60 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp61 p60 p61 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp62 p61 p62 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp63 p62 p63 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp64 p63 p64 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp65 p64 p65 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp66 p65 p66 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp67 p66 p67 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp68 p67 p68 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp69 p68 p69 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp70 p69 p70 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp71 p70 p71 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp72 p71 p72 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp73 p72 p73 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp74 p73 p74 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp75 p74 p75 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp76 p75 p76 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp77 p76 p77 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp78 p77 p78 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp79 p78 p79 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp80 p79 p80 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp81 p80 p81 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp82 p81 p82 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp83 p82 p83 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp84 p83 p84 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp85 p84 p85 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp86 p85 p86 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp87 p86 p87 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp88 p87 p88 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp89 p88 p89 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp90 p89 p90 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp91 p90 p91 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp92 p91 p92 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp93 p92 p93 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp94 p93 p94 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp95 p94 p95 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrp96 p95 sum_n vss sky130_fd_pr__res_high_po w=4 l=2.4

* outn to sum_p
xrn1 outn n1 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn2 n1 n2 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn3 n2 n3 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn4 n3 n4 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn5 n4 n5 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn6 n5 n6 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn7 n6 n7 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn8 n7 n8 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn9 n8 n9 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn10 n9 n10 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn11 n10 n11 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn12 n11 n12 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn13 n12 n13 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn14 n13 n14 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn15 n14 n15 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn16 n15 n16 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn17 n16 n17 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn18 n17 n18 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn19 n18 n19 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn20 n19 n20 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn21 n20 n21 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn22 n21 n22 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn23 n22 n23 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn24 n23 n24 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn25 n24 n25 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn26 n25 n26 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn27 n26 n27 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn28 n27 n28 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn29 n28 n29 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn30 n29 n30 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn31 n30 n31 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn32 n31 n32 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn33 n32 n33 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn34 n33 n34 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn35 n34 n35 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn36 n35 n36 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn37 n36 n37 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn38 n37 n38 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn39 n38 n39 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn40 n39 n40 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn41 n40 n41 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn42 n41 n42 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn43 n42 n43 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn44 n43 n44 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn45 n44 n45 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn46 n45 n46 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn47 n46 n47 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn48 n47 n48 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn49 n48 n49 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn50 n49 n50 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn51 n50 n51 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn52 n51 n52 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn53 n52 n53 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn54 n53 n54 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn55 n54 n55 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn56 n55 n56 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn57 n56 n57 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn58 n57 n58 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn59 n58 n59 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn60 n59 n60 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn61 n60 n61 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn62 n61 n62 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn63 n62 n63 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn64 n63 n64 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn65 n64 n65 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn66 n65 n66 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn67 n66 n67 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn68 n67 n68 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn69 n68 n69 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn70 n69 n70 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn71 n70 n71 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn72 n71 n72 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn73 n72 n73 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn74 n73 n74 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn75 n74 n75 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn76 n75 n76 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn77 n76 n77 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn78 n77 n78 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn79 n78 n79 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn80 n79 n80 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn81 n80 n81 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn82 n81 n82 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn83 n82 n83 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn84 n83 n84 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn85 n84 n85 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn86 n85 n86 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn87 n86 n87 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn88 n87 n88 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn89 n88 n89 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn90 n89 n90 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn91 n90 n91 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn92 n91 n92 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn93 n92 n93 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn94 n93 n94 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn95 n94 n95 vss sky130_fd_pr__res_high_po w=4 l=2.4
xrn96 n95 sum_p vss sky130_fd_pr__res_high_po w=4 l=2.4
.ends diam_oa_fb

* first-stage sink unit, 0.5 uA with 0.15 V across 300 kOhm
* The common-mode amplifier's diodes are the same unit, so the mirror holds.
.subckt diam_oa_sink d g vss
xm d g s vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr s vss vss sky130_fd_pr__res_high_po w=0.35 l=300
.ends diam_oa_sink
