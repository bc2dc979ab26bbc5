Diam start-up path during a tone at twice full scale, 3 dB then 15 dB
* twice the input peak that gives 0.8 V differential peak out: 1.1326 V at 3 dB, 0.2845 V at 15 dB
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k peak_low=1.1326 peak_high=0.2845
.include circuits/diam_core.spice
.include benches/include/fixture.inc

* normal mode, precharge off, no logic; the gain moves from 3 to 15 dB with the tone off
Vsel0 sel0 0 pwl(0 {vsup} 2.35m {vsup} 2.351m 0)
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 pwl(0 0 2.35m 0 2.351m {vsup})
Vtmode tmode 0 0
Vpre pre 0 0

* each tone holds its full amplitude for two periods
Vtone_amp tone_amp 0 pwl(0 0 0.1m 0 0.2m {peak_low} 2.2m {peak_low} 2.3m 0 2.4m 0 2.5m {peak_high} 4.5m {peak_high})

.control
tran 1u 4.5m 0 1u

* the path's one-shot is its timer node t, which holds pren on above about 0.3 vdd
meas tran path_peak max v(xcore.xgm.xstart.t)
meas tran det_peak max v(xcore.xgm.xstart.det)
meas tran vicm_least min v(xcore.xgm.vicm) from=0.1m
let vout = v(outp) - v(outn)
meas tran out_low max vout from=0.2m to=2.2m
meas tran out_high max vout from=2.5m to=4.5m
let path_mv = 1000 * path_peak
let det_mv = 1000 * det_peak
echo "path_peak_mv = $&path_mv"
echo "det_peak_mv = $&det_mv"
echo "vicm_least_v = $&vicm_least"
echo "out_peak_3db_v = $&out_low"
echo "out_peak_15db_v = $&out_high"
.endc
.end
