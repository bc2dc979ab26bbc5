* Diam start-up path: holds the precharge on while vicm is low; pren = pre or the path's hold
* First cut of the interface only: pren follows pre, and the detector and one-shot are not built.

.subckt diam_start_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends diam_start_inv

.subckt diam_start vdd vss vicm vbp vbn pre pren
Xi0 pre preb vdd vss diam_start_inv
Xi1 preb pren vdd vss diam_start_inv
.ends diam_start
