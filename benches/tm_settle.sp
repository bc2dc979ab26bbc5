Diam test-mode settling and test-mode current at 3 and 15 dB, with its logic
* Each run asserts tm from idle together with a tone small enough to stay inside the envelope's
* dead zone, so that only the test mode can raise the bias. Between the two, a normal-mode
* full-scale burst sets the full-bias reference, and a reset pulse discharges the hold node and
* returns the chip to idle.
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k
* Input peaks. amp3 and amp15 give 25 mV peak differential output; the envelope ignores 200 nA of
* replica difference, which is 45 mV peak at the output (39 mV with res_high_po 14% low).
* amp_full gives 1.6 Vpp at 3 dB.
.param amp3=0.0177 amp15=0.00445 amp_full=0.5663
.include circuits/diam_core.spice
.include circuits/diam_tmux.spice
.include benches/include/fixture.inc
.include benches/include/diam_ctrl.inc

* clock bursts at each reset release and tm edge
* The logic inputs never switch together: simultaneous edges made the co-simulation report a
* time reversal when ngspice cut its step back.
Vclk_a clk_a 0 pulse(0 {vsup} 2u 2n 2n 160n 325.5n 24)
Vclk_b clk_b clk_a pulse(0 {vsup} 0.298m 2n 2n 160n 325.5n 24)
Vclk_c clk_c clk_b pulse(0 {vsup} 2.298m 2n 2n 160n 325.5n 24)
Vclk_d clk_d clk_c pulse(0 {vsup} 3.148m 2n 2n 160n 325.5n 24)
Vclk_e clk_host clk_d pulse(0 {vsup} 3.298m 2n 2n 160n 325.5n 24)
Rclk clk_host clk 50
Cclk clk 0 20f
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vsup} 3.05m {vsup} 3.051m 0 3.15m 0 3.151m {vsup})
Vtm tm 0 pwl(0 0 0.3m 0 0.30001m {vsup} 2.3m {vsup} 2.30001m 0 3.3m 0 3.30001m {vsup})
Vgain0 gain0 0 0
Vgain1 gain1 0 0
Vgain2 gain2 0 pwl(0 0 3.07m 0 3.07001m {vsup})

* small tone in test mode at 3 dB, full-scale burst in normal mode, small tone at 15 dB
* The burst ends at a zero crossing, so the output stage is quiescent soon after.
Vtone_amp tone_amp 0 pwl(0 0 0.3m 0 0.30001m {amp3} 2.3m {amp3} 2.30001m 0
+ 2.32m 0 2.33m {amp_full} 2.99m {amp_full} 3m 0 3.3m 0 3.30001m {amp15})

* A copy of the test mux on its own ammeter, fed from the same supply node, reading the chip's
* env and tmode. The mux's follower load draws about 10 uA in test mode only, which would count
* as bias in the test-mode current, so the current of both muxes is taken out of idd below.
Vmux_copy vdd vdd_mux_copy 0
Xmux_copy vdd_mux_copy 0 xcore.env atest_copy tmode diam_tmux
Ratest_copy atest_copy 0 1meg
Catest_copy atest_copy 0 10p

.control
tran 1u 5.3m 0 1u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let idd_mux = i(vmux_copy)
let idd = -i(vsupply) - 2 * idd_mux
meas tran mux_tm avg idd_mux from=0.5m to=0.51m
let mux_tm_ua = 1e6 * mux_tm
echo "mux_tm_ua = $&mux_tm_ua"
wrdata tm_settle.txt vin vout idd v(xcore.env)
echo "ftone = 1000" > tm_settle_windows.txt
echo "delay = 200e-6" >> tm_settle_windows.txt
echo "span = 10e-6" >> tm_settle_windows.txt
echo "idle = 50e-6" >> tm_settle_windows.txt
echo "edge0 = 0.3e-3" >> tm_settle_windows.txt
echo "stop0 = 2.3e-3" >> tm_settle_windows.txt
echo "full_start = 3.01e-3" >> tm_settle_windows.txt
echo "full_stop = 3.04e-3" >> tm_settle_windows.txt
echo "edge1 = 3.3e-3" >> tm_settle_windows.txt
echo "stop1 = 5.3e-3" >> tm_settle_windows.txt
.endc
.end
