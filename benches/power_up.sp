Diam power-up from a supply ramp, reset held 1 ms, with its logic
.param vsup={vdd} vsup_start=0 vsup_ac=0 ftone=1k
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/diam_ctrl.inc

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
* 5 us maximum step: at tt_1v80_27c (extracted core) settle_us read 172.6 us against 169.9 us
* with 1 us, and the other figures as with 1 us; the run takes about half the time
tran 1u 2.5m 0 5u
wrdata power_up.txt v(outp) v(outn) v(inp) v(inn) v(xcore.xgm.vicm) v(xcore.xgm.x_p) v(xcore.xgm.x_n) v(xcore.xgm.y_p) v(xcore.xgm.y_n) v(vdd)
let idd = -i(vsupply)
meas tran idle_a avg idd from=2.4m to=2.5m
let idd_ua = 1e6 * idle_a
echo "idd_ua = $&idd_ua"
meas tran vbn_end find v(ibias) at=2.5m
meas tran vbn_mid find v(ibias) at=0.5m
* inputs against vicm as reset ends, the one further off
meas tran inp_release find v(inp) at=1.02m
meas tran inn_release find v(inn) at=1.02m
meas tran vicm_release find v(xcore.xgm.vicm) at=1.02m
let precharge_mv = 1000 * max(abs(inp_release - vicm_release), abs(inn_release - vicm_release))
echo "precharge_err_mv = $&precharge_mv"
.endc
.end
