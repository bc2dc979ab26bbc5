Diam recovery from the low state: summing nodes, vicm and outputs at vss with the supply up
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k
.include circuits/diam_core.spice
.include benches/include/fixture.inc

* low state, held by the .op only: these replace the fixture's .ic of the same nodes
.ic v(xcore.sum_p)=0 v(xcore.sum_n)=0 v(xcore.xgm.vicm)=0 v(outp)=0 v(outn)=0 v(xcore.env)=0

* The start-up path fires on an edge, and a state that is DC from t = 0 has none. The .op
* therefore also holds the detector's output low, as it was at the operating point just before
* vicm fell. The timer is idle there, as at any DC point. At t = 0 the detector sees vicm at
* vss, and its rising edge is the one that a fall of vicm would give. The run does not model how vicm got to vss, nor the
* comparator's own delay as vicm falls through its threshold. The timer's start at power-up is
* power_up's case.
.ic v(xcore.xgm.xstart.det)=0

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
* The outputs and summing nodes leave the low state within microseconds. The start-up path
* holds the precharge on, so the inputs and vicm come up together, and the recovery is judged
* on vicm's replica loop as well.
tran 1u 2.5m 0 1u
wrdata low_state.txt v(outp) v(outn) v(inp) v(inn) v(xcore.xgm.vicm) v(xcore.xgm.x_p) v(xcore.xgm.x_n) v(xcore.xgm.y_p) v(xcore.xgm.y_n) v(vdd) v(xcore.xgm.xbias.s_r) v(xcore.xgm.xbias.lvl)

* how long the path held the precharge
let half = 0.5 * @vsupply[dc]
meas tran hold_end when v(xcore.xgm.pren)=half fall=1
let hold_us = 1e6 * hold_end
echo "hold_us = $&hold_us"
.endc
.end
