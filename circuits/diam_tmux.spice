* diam_tmux: envelope follower and test pin mux

.subckt diam_tmux vdd vss env atest tmode

* tmode complement
XMIVP tmodeb tmode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIVN tmodeb tmode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower load, on in test mode only
* long L sets about 4 uA with its gate at vss
XMLD follow tmodeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS follower, own well, shifts env up by one Vsg
XMF vss env follow follow sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower to atest in test mode
XMTN follow tmode atest vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTP follow tmodeb atest vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* atest to vss in normal mode; an NMOS alone passes vss
XMGN atest tmodeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimate)
Cwf follow vss 5f
Cwa atest vss 10f

.ends diam_tmux
