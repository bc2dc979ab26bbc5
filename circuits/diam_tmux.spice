* diam_tmux: envelope follower and test pin mux

.subckt diam_tmux vdd vss env atest tmode

* tmode complement
XMIVP tmodeb tmode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIVN tmodeb tmode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower load, on in test mode only
* about 10 uA with its gate at vss, so the 1 MOhm load moves the follower little
XMLD follow tmodeb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS follower in its own well, weak inversion
* lvt keeps the shift low, so follow has headroom at full-scale env
XMF vss env follow follow sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* follower to atest in test mode
* lvt and wide, since follow sits near mid-supply where both halves are weak at ss, 1.62 V
XMTN follow tmode atest vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTP follow tmodeb atest vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* atest to vss in normal mode; an NMOS alone passes vss
XMGN atest tmodeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimate)
Cwf follow vss 5f
Cwa atest vss 10f

.ends diam_tmux
