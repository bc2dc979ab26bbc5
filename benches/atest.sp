Diam test pin: atest at vss in normal mode, following env in test mode
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k vin_peak=0.5663
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/diam_ctrl.inc

Vclk_a clk_a 0 pulse(0 {vsup} 2u 2n 2n 160n 325.5n 24)
Vclk_b clk_host clk_a pulse(0 {vsup} 0.298m 2n 2n 160n 325.5n 24)
Rclk clk_host clk 50
Cclk clk 0 20f
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vsup})
Vtm tm 0 pwl(0 0 0.3m 0 0.30001m {vsup})
Vgain0 gain0 0 0
Vgain1 gain1 0 0
Vgain2 gain2 0 0

* full-scale burst in test mode, 0.5 ms to 1.5 ms, then 2.5 ms of decay
Vtone_amp tone_amp 0 pwl(0 0 0.5m 0 0.51m {vin_peak} 1.5m {vin_peak} 1.51m 0)

.control
tran 1u 4m 0 1u
meas tran normal_high max v(atest) from=0.1m to=0.3m
meas tran normal_low min v(atest) from=0.1m to=0.3m
let normal = 1000 * max(abs(normal_high), abs(normal_low))
echo "normal_mv = $&normal"

* attack: idle to the end of the burst; decay: end of the burst to the end of the run
meas tran env_idle find v(xcore.env) at=0.45m
meas tran atest_idle find v(atest) at=0.45m
meas tran env_burst find v(xcore.env) at=1.5m
meas tran atest_burst find v(atest) at=1.5m
meas tran env_end find v(xcore.env) at=4m
meas tran atest_end find v(atest) at=4m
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
