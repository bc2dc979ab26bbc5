Diam power-up from a 5 ms supply ramp, reset released 1 ms after the supply is up, with its logic
.param vsup={vdd} vsup_start=0 vsup_ac=0 ftone=1k
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/diam_ctrl.inc

* after the fixture, so that it replaces the fixture's 20 us
.param vsup_ramp=5m

* the host clocks through power-up and reset release only
Vclk_a clk_a 0 pulse(0 {vsup} 25u 2n 2n 160n 325.5n 24)
Vclk_b clk_host clk_a pulse(0 {vsup} 5.995m 2n 2n 160n 325.5n 24)
Rclk clk_host clk 50
Cclk clk 0 20f
Vrst rst_n 0 pwl(0 0 6m 0 6.00001m {vsup})
Vtm tm 0 0
Vgain0 gain0 0 0
Vgain1 gain1 0 0
Vgain2 gain2 0 0
Vtone_amp tone_amp 0 0

.control
* 5 us maximum step: at tt_1v80_27c (extracted core) the settling figures read as with 1 us,
* in 81 s against 150 s
tran 1u 7.5m 0 5u
wrdata power_up_slow.txt v(outp) v(outn) v(inp) v(inn) v(xcore.xgm.vicm) v(xcore.xgm.x_p) v(xcore.xgm.x_n) v(xcore.xgm.y_p) v(xcore.xgm.y_n) v(vdd)
echo "origin = 5e-3" > power_up_slow_windows.txt
.endc
.end
