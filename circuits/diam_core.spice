* Diam core: the five blocks and the master bias diode
.include diam_gm.spice
.subckt diam_core vdd vss inp inn outp outn ibias atest sel0 sel1 sel2 sel3 sel4 tmode pre

* master bias, 1 uA into ibias sets vbn for every mirror
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xgm vdd vss inp inn sum_p sum_n rep_p rep_n ibst ibias sel0 sel1 sel2 sel3 sel4 pre diam_gm
Xenv vdd vss rep_p rep_n ibst env ibias tmode pre diam_env
Xcmfb vdd vss sum_p sum_n vcm ibias diam_cmfb
Xoa vdd vss sum_p sum_n outp outn vcm ibias diam_oa
Xtmux vdd vss env atest tmode diam_tmux

* wire loads between blocks (estimate)
Cw_sum_p sum_p vss 30f
Cw_sum_n sum_n vss 30f
Cw_rep_p rep_p vss 15f
Cw_rep_n rep_n vss 15f
Cw_ibst ibst vss 20f
Cw_vbn ibias vss 40f
Cw_vcm vcm vss 20f
.ends diam_core
