* diam_env: replica rectifier, peak detector and boost sink

.subckt diam_env vdd vss rep_p rep_n ibst env vbn tmode pre

* replica inputs, 4:1 copies
XMDp0 rep_p rep_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDp1 rep_p rep_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDp2 rep_p rep_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDp3 rep_p rep_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDn0 rep_n rep_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDn1 rep_n rep_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDn2 rep_n rep_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDn3 rep_n rep_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP1 dp rep_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP2 mirp rep_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN1 dn rep_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN2 mirn rep_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross sinks
XMIP mirp mirp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSP dn mirp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN mirn mirn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN dp mirn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half-wave diodes, summed into r
XMRP dp dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN dn dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOP r dp vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON r dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dead zone and 2x copy into q
XMR r r limr vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two bank units, 50 nA, so 200 nA of replica difference is ignored
XMDZ0 r pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDZ1 r pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ0 q r lim vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ1 q r lim vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* limits under both at the same current density, so q copies r until lim saturates
XMLIMr0 limr pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLIMr1 limr pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLIMq0 lim pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLIMq1 lim pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLIMq2 lim pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLIMq3 lim pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* peak detector
* diode into the hold node: only the excess of q over the detector charges env,
* so env settles with one pole and holds no overshoot
XMCH q q env vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one bank unit holds q low at idle; on nd, as gd would kick q at the end of precharge
XMQD q nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak inversion, sets the exponential
XMDET q env vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC0 env vss sky130_fd_pr__cap_mim_m3_1 w=67 l=67
XC1 env vss sky130_fd_pr__cap_mim_m3_1 w=67 l=67
XC2 env vss sky130_fd_pr__cap_mim_m3_1 w=67 l=67
XC3 env vss sky130_fd_pr__cap_mim_m3_1 w=67 l=67

* decay sink
XMK0 env gd sk1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK1 sk1 gd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* boost output, off in test mode
XMB0 bd env vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB1 bd env vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB2 bd env vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB3 bd env vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMB4 bd env vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMBS ibst tmodeb bd vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* test-mode clamp, 4.25 uA from vbn
XML0 ibst vbn bl vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XML1 ibst vbn bl vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XML2 ibst vbn bl vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XML3 ibst vbn bl vss sky130_fd_pr__nfet_01v8 w=2.1 l=2 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMTS bl tmode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias chain from vbn
XMS0 pb vbn st1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 st1 vbn st2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 st2 vbn st3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 st3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clamp reference, trimmed so the boost clamps at 4.25 uA at tt
XMSL pl vbn vss vss sky130_fd_pr__nfet_01v8 w=1.91 l=2 nf=1 ad=0.5539 as=0.5539 pd=4.4 ps=4.4
XMPL0 pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=5.03 l=4 nf=1 ad=1.4587 as=1.4587 pd=10.64 ps=10.64
XMPL1 pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=5.03 l=4 nf=1 ad=1.4587 as=1.4587 pd=10.64 ps=10.64
XMPL2 pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=5.03 l=4 nf=1 ad=1.4587 as=1.4587 pd=10.64 ps=10.64
XMPL3 pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=5.03 l=4 nf=1 ad=1.4587 as=1.4587 pd=10.64 ps=10.64
XMPB0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB5 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB6 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB7 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB8 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB9 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS0 ps1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS1 ps2 pb ps1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS2 ps3 pb ps2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS3 ps4 pb ps3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS4 ps5 pb ps4 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS5 ps6 pb ps5 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS6 ps7 pb ps6 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS7 ps8 pb ps7 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS8 ps9 pb ps8 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPS9 nd pb ps9 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB0 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB1 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB2 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB3 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB4 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB5 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB6 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB7 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB8 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB9 nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
XMIVP preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIVN preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMITP tmodeb tmode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMITN tmodeb tmode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPASS nd preb gd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPUP gd preb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads (estimate)
Cwq q vss 2f
Cwr r vss 2f
Cwd dp dn 1f
Cwe env vss 5f

.ends diam_env
