Diam recovery from the low state: summing nodes, vicm and outputs at vss with the supply up
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k
.include circuits/diam_core.spice
.include benches/include/fixture.inc

* low state, held by the .op only: these replace the fixture's .ic of the same nodes
.ic v(xcore.sum_p)=0 v(xcore.sum_n)=0 v(xcore.xgm.vicm)=0 v(outp)=0 v(outn)=0 v(xcore.env)=0

* 3 dB tap, normal mode, precharge off, held from t = 0 without the logic
Vsel0 sel0 0 {vsup}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vtmode tmode 0 0
Vpre pre 0 0
Vtone_amp tone_amp 0 0

.control
* The outputs and summing nodes leave the low state within microseconds. vicm follows the
* inputs, which charge the 100 nF coupling capacitors through the bias resistors with the
* precharge off, and the recovery is judged on vicm's replica loop as well.
tran 1u 2.5m 0 1u
wrdata low_state.txt v(outp) v(outn) v(inp) v(inn) v(xcore.xgm.vicm) v(xcore.xgm.x_p) v(xcore.xgm.x_n) v(xcore.xgm.y_p) v(xcore.xgm.y_n) v(vdd) v(xcore.xgm.xbias.s_r) v(xcore.xgm.xbias.lvl)
.endc
.end
