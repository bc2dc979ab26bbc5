Diam test pin: atest at vss in normal mode, following env in test mode
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k vin_peak=0.5663
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/diam_ctrl.inc

* clock bursts at each reset release and the tm edge
Vclk_a clk_a 0 pulse(0 {vsup} 2u 2n 2n 160n 325.5n 24)
Vclk_b clk_b clk_a pulse(0 {vsup} 1.298m 2n 2n 160n 325.5n 24)
Vclk_c clk_host clk_b pulse(0 {vsup} 1.498m 2n 2n 160n 325.5n 24)
Rclk clk_host clk 50
Cclk clk 0 20f
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vsup} 1.1m {vsup} 1.101m 0 1.3m 0 1.301m {vsup})
Vtm tm 0 pwl(0 0 1.5m 0 1.50001m {vsup})
Vgain0 gain0 0 0
Vgain1 gain1 0 0
Vgain2 gain2 0 0

* full-scale bursts at 3 dB: 0.3 ms to 1 ms in normal mode, 1.7 ms to 2.7 ms in test mode
* The reset pulse between them discharges the hold node, so the test-mode attack starts from idle.
Vtone_amp tone_amp 0 pwl(0 0 0.3m 0 0.31m {vin_peak} 0.99m {vin_peak} 1m 0
+ 1.7m 0 1.71m {vin_peak} 2.7m {vin_peak} 2.71m 0)

.control
* 5 us maximum step: at tt_1v80_27c (extracted core) normal_mv and slope read as with 1 us to
* five digits, in 94 s against 241 s
tran 1u 5.2m 0 5u

* normal mode: idle, then the burst and the 0.1 ms after it, with env high
meas tran idle_high max v(atest) from=0.1m to=0.3m
meas tran idle_low min v(atest) from=0.1m to=0.3m
meas tran burst_high max v(atest) from=0.3m to=1.1m
meas tran burst_low min v(atest) from=0.3m to=1.1m
meas tran env_normal max v(xcore.env) from=0.3m to=1.1m
let normal = 1000 * max(max(abs(idle_high), abs(idle_low)), max(abs(burst_high), abs(burst_low)))
echo "normal_mv = $&normal"
echo "env_normal_v = $&env_normal"

* attack: idle to the end of the burst; decay: end of the burst to the end of the run
meas tran env_idle find v(xcore.env) at=1.65m
meas tran atest_idle find v(atest) at=1.65m
meas tran env_burst find v(xcore.env) at=2.7m
meas tran atest_burst find v(atest) at=2.7m
meas tran env_end find v(xcore.env) at=5.2m
meas tran atest_end find v(atest) at=5.2m
let attack = (atest_burst - atest_idle) / (env_burst - env_idle)
let decay = (atest_burst - atest_end) / (env_burst - env_end)
echo "attack_slope = $&attack"
echo "decay_slope = $&decay"
let slope = attack
if abs(decay - 1) > abs(attack - 1)
  let slope = decay
end
echo "slope = $&slope"
let swing = 1000 * (env_burst - env_idle)
echo "env_swing_mv = $&swing"
.endc
.end
