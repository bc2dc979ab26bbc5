.subckt diam_cmfb vdd vss sum_p sum_n vcm vbn
.ends diam_cmfb
