Diam THD at 3 dB and 1.6 Vpp differential output, with its logic
* 0.566 V differential peak at 3 dB gives 0.8 V differential peak out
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

* tone from 0.2 ms; the envelope settles within its attack time, the FFT takes 2.5 to 4.5 ms
Vtone_amp tone_amp 0 pwl(0 0 0.2m 0 0.21m {vin_peak})

* output stage currents, p side: quiescent before the tone, and the least during it
.save v(inp) v(inn) v(outp) v(outn) i(vload_p) i(vload_n)
.save @m.xcore.xoa.xamp.xcore.xon_p.msky130_fd_pr__nfet_01v8[id]
.save @m.xcore.xoa.xamp.xcore.xop_p.msky130_fd_pr__pfet_01v8_lvt[id]

.control
tran 1u 4.5m 0 1u
let ion = abs(@m.xcore.xoa.xamp.xcore.xon_p.msky130_fd_pr__nfet_01v8[id])
let iop = abs(@m.xcore.xoa.xamp.xcore.xop_p.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran ion_q find ion at=0.15m
meas tran ion_least min ion from=2.5m to=4.5m
meas tran iop_least min iop from=2.5m to=4.5m
let iq_ua = 1e6 * ion_q
let least_ua = 1e6 * min(ion_least, iop_least)
echo "out_iq_ua = $&iq_ua"
echo "out_least_ua = $&least_ua"
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata thd.txt vin vout
echo "ftone = 1000" > thd_windows.txt
echo "start = 2.5e-3" >> thd_windows.txt
echo "stop = 4.5e-3" >> thd_windows.txt
* load current, each output, modulator load only
meas tran load_p_peak max i(vload_p) from=2.5m to=4.5m
meas tran load_n_peak max i(vload_n) from=2.5m to=4.5m
let load_ua = 1e6 * max(load_p_peak, load_n_peak)
echo "load_peak_ua = $&load_ua"
.endc
.end
