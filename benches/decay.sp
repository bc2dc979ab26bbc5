Diam envelope decay after a full-scale burst, with its logic
* The added bias is read from the supply current: idle before the burst, and its excess over
* idle 0.2 ms after the burst ends, once the output stage has returned to its quiescent current.
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k vin_peak=0.5663
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/diam_ctrl.inc

Vclk clk_host 0 pulse(0 {vsup} 2u 2n 2n 160n 325.5n 24)
Rclk clk_host clk 50
Cclk clk 0 20f
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vsup})
Vtm tm 0 0
Vgain0 gain0 0 0
Vgain1 gain1 0 0
Vgain2 gain2 0 0

* full-scale burst at 3 dB from 1 ms to 3 ms
Vtone_amp tone_amp 0 pwl(0 0 1m 0 1.01m {vin_peak} 3m {vin_peak} 3.01m 0)

.control
* The run pauses every millisecond after the burst and ends once the supply current is below
* its 37% level, so it stops within 1 ms of the crossing. With a 5 us maximum step, tau_ms came
* within 0.1% of the 1 us step's figure at tt_1v80_27c and ss_1v62_0c (extracted core).
stop when time = 3.3m
tran 1u 30m 0 5u
let idd = -i(vsupply)
meas tran idle_a avg idd from=0.7m to=0.95m
meas tran start_a avg idd from=3.15m to=3.25m
let target = idle_a + 0.3679 * (start_a - idle_a)

* silence, until the crossing or the end of the run
let pause = 3.3m
let last = idd[length(idd) - 1]
while last > target
  if pause > 29m
    break
  end
  let pause = pause + 1m
  stop when time = $&pause
  resume
  let idd = -i(vsupply)
  let last = idd[length(idd) - 1]
end

meas tran cross_s when idd=$&target fall=1 from=3.2m
let tau = 1000 * (cross_s - 3.2e-3)
let added = 1e6 * (start_a - idle_a)
echo "added_ua = $&added"
echo "tau_ms = $&tau"
.endc
.end
