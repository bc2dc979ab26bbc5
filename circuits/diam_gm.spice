* Diam transconductor: PMOS flipped-voltage-follower pair on a switched res_high_po ladder

.subckt diam_gm vdd vss inp inn sum_p sum_n rep_p rep_n ibst vbn sel0 sel1 sel2 sel3 sel4 pre
Xfvf vdd vss inp inn x_p x_n y_p y_n y_p y_n f_p f_n sum_p sum_n rep_p rep_n vbn
+ sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 diam_gm_core
Xbias vdd vss inp inn x_p x_n y_p y_n f_p f_n sum_p sum_n ibst vbn
+ sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vicm vbp diam_gm_bias
* precharge buffer, on while pre is high
Xpre vdd vss inp inn vicm pre vbp vbn diam_pre

* wires between core and bias (estimate)
Cw_x_p x_p vss 20f
Cw_x_n x_n vss 20f
Cw_f_p f_p vss 20f
Cw_f_n f_n vss 20f
Cw_y_p y_p vss 25f
Cw_y_n y_n vss 25f
Cw_inp inp vss 15f
Cw_inn inn vss 15f
.ends diam_gm
