Diam whole chain in transient with its logic, five gains at a mid-level tone
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k vin_peak=20m
* gain step k starts at t0 + k*span; the post script fits the last 1 ms of each
.param span=1.3m t0=0.2m t1={t0 + span} t2={t1 + span} t3={t2 + span} t4={t3 + span}
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/diam_ctrl.inc

* host pins: reset released at 5 us, the clock runs only around that release
Vclk clk_host 0 pulse(0 {vsup} 2u 2n 2n 160n 325.5n 24)
Rclk clk_host clk 50
Cclk clk 0 20f
Vrst rst_n 0 pwl(0 0 5u 0 5.01u {vsup})
Vtm tm 0 0

* gain straps step through 000 to 100
Vgain0 gain0 0 pwl(0 0 {t1} 0 {t1 + 10n} {vsup} {t2} {vsup} {t2 + 10n} 0 {t3} 0 {t3 + 10n} {vsup} {t4} {vsup} {t4 + 10n} 0)
Vgain1 gain1 0 pwl(0 0 {t2} 0 {t2 + 10n} {vsup} {t4} {vsup} {t4 + 10n} 0)
Vgain2 gain2 0 pwl(0 0 {t4} 0 {t4 + 10n} {vsup})

* tone from 0.1 ms
Vtone_amp tone_amp 0 pwl(0 0 0.1m 0 0.11m {vin_peak})

.control
tran 1u 6.7m 0 1u
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata chain.txt vin vout
* fit windows: the last 1 ms of each 1.3 ms gain step
echo "ftone = 1000" > chain_windows.txt
echo "start0 = 0.5e-3" >> chain_windows.txt
echo "stop0 = 1.5e-3" >> chain_windows.txt
echo "start1 = 1.8e-3" >> chain_windows.txt
echo "stop1 = 2.8e-3" >> chain_windows.txt
echo "start2 = 3.1e-3" >> chain_windows.txt
echo "stop2 = 4.1e-3" >> chain_windows.txt
echo "start3 = 4.4e-3" >> chain_windows.txt
echo "stop3 = 5.4e-3" >> chain_windows.txt
echo "start4 = 5.7e-3" >> chain_windows.txt
echo "stop4 = 6.7e-3" >> chain_windows.txt
.endc
.end
