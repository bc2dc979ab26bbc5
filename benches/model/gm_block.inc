* diam_gm alone, for gm_start.sp and gm.sp
* The summing nodes are held at vcm, as the output amplifier holds them, and their currents are
* read through unit transresistances, so the noise is that of the output current referred to
* the input. The inputs come through the coupling capacitors from ideal sources, because the
* model books the fixture's 1 kOhm sources on their own. Each deck sets gain_code and iboost.
.include circuits/diam_gm.spice

Vdd vdd 0 {vdd}
Ibias 0 vbn 1u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing nodes at vcm, replica drains at vdd
Vsum_p sum_p 0 {0.45 * vdd}
Vsum_n sum_n 0 {0.45 * vdd}
Hsense_p sense_p 0 Vsum_p 1
Hsense_n sense_n 0 Vsum_n 1
Vrep_p rep_p 0 {vdd}
Vrep_n rep_n 0 {vdd}
Iboost ibst 0 {iboost}

Vsel0 sel0 0 {vdd * (gain_code == 0)}
Vsel1 sel1 0 {vdd * (gain_code == 1)}
Vsel2 sel2 0 {vdd * (gain_code == 2)}
Vsel3 sel3 0 {vdd * (gain_code == 3)}
Vsel4 sel4 0 {vdd * (gain_code == 4)}
Vpre pre 0 0

Vsig sig_p 0 dc 0 ac 0.5
Esig sig_n 0 sig_p 0 -1
Ccouple_p sig_p inp 100n
Ccouple_n sig_n inn 100n

Xgm vdd 0 inp inn sum_p sum_n rep_p rep_n ibst vbn sel0 sel1 sel2 sel3 sel4 pre diam_gm

* one ladder unit at 0.8 V
Vunit unit 0 0.8
Xunit unit 0 0 sky130_fd_pr__res_high_po w=4 l=2.4
