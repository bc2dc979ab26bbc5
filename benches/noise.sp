Diam input-referred noise, 20 Hz to 20 kHz, 15 dB, idle bias
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k
.param gain_code=4 tm_level=0 pre_level=0
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/static_control.inc

* Vsig drives both sides (sig_n through an inverting source), so the differential input is twice
* Vsig and the noise referred to Vsig is halved: vn_uv doubles inoise_total back.
.control
noise v(outp, outn) vsig dec 40 20 20k
setplot noise2
let vn = 2e6 * inoise_total
echo "vn_uv = $&vn"
let vout = 1e6 * onoise_total
echo "onoise_uv = $&vout"
.endc
.end
