Diam input-referred noise by device, 15 dB, idle bias, densities for diam.noise_split
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k
.param gain_code=4 tm_level=0 pre_level=0
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/static_control.inc

.control
option noiseanalysis=1
noise v(outp, outn) vsig dec 40 20 20k 1
setplot noise2
let vn = 2e6 * inoise_total
echo "vn_uv = $&vn"
setplot noise1
set filetype=ascii
write noise_density.raw
.endc
.end
