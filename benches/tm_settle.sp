Diam test-mode settling at 3 and 15 dB, with its logic
* Each run asserts tm together with a 1.6 Vpp output tone from idle. Between the two, the host
* pulses reset, which discharges the hold node and returns the chip to idle.
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k
.param amp3=0.5663 amp15=0.1423
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/diam_ctrl.inc

* clock bursts at each reset release and tm edge
* The logic inputs never switch together: simultaneous edges made the co-simulation report a
* time reversal when ngspice cut its step back.
Vclk_a clk_a 0 pulse(0 {vsup} 2u 2n 2n 160n 325.5n 24)
Vclk_b clk_b clk_a pulse(0 {vsup} 0.298m 2n 2n 160n 325.5n 24)
Vclk_c clk_c clk_b pulse(0 {vsup} 2.498m 2n 2n 160n 325.5n 24)
Vclk_d clk_host clk_c pulse(0 {vsup} 2.798m 2n 2n 160n 325.5n 24)
Rclk clk_host clk 50
Cclk clk 0 20f
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vsup} 2.3m {vsup} 2.301m 0 2.5m 0 2.501m {vsup})
Vtm tm 0 pwl(0 0 0.3m 0 0.30001m {vsup} 2.32m {vsup} 2.32001m 0 2.8m 0 2.80001m {vsup})
Vgain0 gain0 0 0
Vgain1 gain1 0 0
Vgain2 gain2 0 pwl(0 0 2.34m 0 2.34001m {vsup})
Vtone_amp tone_amp 0 pwl(0 0 0.3m 0 0.30001m {amp3} 2.3m {amp3} 2.30001m 0 2.8m 0 2.80001m {amp15})

.control
tran 1u 4.8m 0 1u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata tm_settle.txt vin vout
echo "ftone = 1000" > tm_settle_windows.txt
echo "delay = 200e-6" >> tm_settle_windows.txt
echo "edge0 = 0.3e-3" >> tm_settle_windows.txt
echo "stop0 = 2.3e-3" >> tm_settle_windows.txt
echo "edge1 = 2.8e-3" >> tm_settle_windows.txt
echo "stop1 = 4.8e-3" >> tm_settle_windows.txt
.endc
.end
