* diam_gm placeholder
.subckt diam_gm vdd vss inp inn sum_p sum_n rep_p rep_n ibst vbn sel0 sel1 sel2 sel3 sel4 pre
R1 vdd vss 1meg
.ends
