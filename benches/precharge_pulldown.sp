Diam precharge from coupling capacitors charged to either rail, supply ramp and 1 ms reset with its logic
.param vsup={vdd} vsup_start=0 vsup_ac=0 ftone=1k
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/diam_ctrl.inc

* Two chains share the logic, because a second transient after reset would restart the logic's
* co-simulation. The fixture's chain starts with both inputs at vdd, the copy below with both at
* vss, each with the source side of its coupling capacitors at 0.
.ic v(inp)={vsup} v(inn)={vsup} v(src_p)=0 v(src_n)=0

* second chain: supply, bias, microphone buffer and loads as in the fixture
Vsupply_low vsupply_low 0 dc {vsup} pwl(0 {vsup_start} {vsup_ramp} {vsup})
Rsupply_low vsupply_low vdd_low 1
Vbias_supply_low bias_supply_low 0 dc 3.3
Ibias_low bias_supply_low ibias_low dc 1u
Rbias_shunt_low bias_supply_low ibias_low 100meg
Cbias_shunt_low bias_supply_low ibias_low 1p
Rsource_p_low 0 src_p_low 1k
Rsource_n_low 0 src_n_low 1k
Ccouple_p_low src_p_low inp_low 100n
Ccouple_n_low src_n_low inn_low 100n
Vmod_ref_low mod_ref_low 0 {0.45 * vsup}
Cload_p_low outp_low 0 5p
Cload_n_low outn_low 0 5p
Rload_p_low outp_low mod_ref_low 65k
Rload_n_low outn_low mod_ref_low 65k
Ratest_low atest_low 0 1meg
Catest_low atest_low 0 10p
Xcore_low vdd_low 0 inp_low inn_low outp_low outn_low ibias_low atest_low sel0 sel1 sel2 sel3 sel4
+ tmode pre diam_core
.nodeset v(outp_low)={0.45 * vsup_start} v(outn_low)={0.45 * vsup_start}
.nodeset v(xcore_low.xgm.vicm)={0.3 * vsup_start}
.nodeset v(xcore_low.sum_p)={0.45 * vsup_start} v(xcore_low.sum_n)={0.45 * vsup_start}
.ic v(xcore_low.sum_p)={0.45 * vsup_start} v(xcore_low.sum_n)={0.45 * vsup_start}
.ic v(xcore_low.env)=0 v(inp_low)=0 v(inn_low)=0 v(src_p_low)=0 v(src_n_low)=0

* supply ramps over 20 us; the host clocks through power-up and reset release only
Vclk_a clk_a 0 pulse(0 {vsup} 25u 2n 2n 160n 325.5n 24)
Vclk_b clk_host clk_a pulse(0 {vsup} 1.015m 2n 2n 160n 325.5n 24)
Rclk clk_host clk 50
Cclk clk 0 20f
Vrst rst_n 0 pwl(0 0 1.02m 0 1.02001m {vsup})
Vtm tm 0 0
Vgain0 gain0 0 0
Vgain1 gain1 0 0
Vgain2 gain2 0 0
Vtone_amp tone_amp 0 0

.control
tran 1u 1.021m 0 10u
wrdata precharge_pulldown.txt v(inp) v(inn) v(xcore.xgm.vicm) v(inp_low) v(inn_low) v(xcore_low.xgm.vicm)

* inputs against vicm as reset is released, the worst of the four
meas tran high_p find v(inp) at=1.02m
meas tran high_n find v(inn) at=1.02m
meas tran high_vicm find v(xcore.xgm.vicm) at=1.02m
meas tran low_p find v(inp_low) at=1.02m
meas tran low_n find v(inn_low) at=1.02m
meas tran low_vicm find v(xcore_low.xgm.vicm) at=1.02m
let err_high_mv = 1000 * max(abs(high_p - high_vicm), abs(high_n - high_vicm))
let err_low_mv = 1000 * max(abs(low_p - low_vicm), abs(low_n - low_vicm))
let err_mv = max(err_high_mv, err_low_mv)
echo "err_high_mv = $&err_high_mv"
echo "err_low_mv = $&err_low_mv"
echo "err_mv = $&err_mv"
.endc
.end
