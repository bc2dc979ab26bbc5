Diam model: diam_oa alone with its feedback, transresistance, output noise and signal current
* The summing nodes are driven by currents, as the transconductor drives them. The tone's
* amplitude steps every 2 ms through 0, 0.1, 0.2, 0.4, 0.8 and 1.6 Vpp differential output,
* set from a ladder unit so that it follows the resistor corner, and the supply current is
* averaged over the last millisecond of each step.

Vdd vdd 0 {vdd}
Ibias 0 vbn 1u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xoa vdd 0 sum_p sum_n outp outn vcm vbn diam_oa
Cw_sum_p sum_p 0 30f
Cw_sum_n sum_n 0 30f

* modulator load
Vmod_ref mod_ref 0 {0.45 * vdd}
Cload_p outp 0 5p
Cload_n outn 0 5p
Rload_p outp mod_ref 65k
Rload_n outn mod_ref 65k

* small-signal drive, into sum_p and out of sum_n
Iin sum_n sum_p dc 0 ac 1

* one ladder unit at 0.8 V; 0.5/96 of its current is the full-scale peak into a summing node
Vunit unit 0 0.8
Xunit unit 0 0 sky130_fd_pr__res_high_po w=4 l=2.4
Vlevel level 0 pwl(0 0 2m 0 2.001m 0.0625 4m 0.0625 4.001m 0.125 6m 0.125 6.001m 0.25
+ 8m 0.25 8.001m 0.5 10m 0.5 10.001m 1 12m 1)
Btone sum_n sum_p I = v(level) * (-i(Vunit)) * 0.5 / 96 * sin(2 * pi * 1k * time)

.control
op
let runit = -0.8 / i(vunit)
let idd = -i(vdd) * 1e6
echo "runit_ohm = $&runit"
echo "oa_idd_op_ua = $&idd"

ac lin 1 1k 1k
let zt_re = real(v(outp) - v(outn))
let zt_im = imag(v(outp) - v(outn))
echo "oa_zt_re_ohm = $&zt_re"
echo "oa_zt_im_ohm = $&zt_im"

noise v(outp, outn) iin dec 20 20 20k
let vout = 1e6 * onoise_total
echo "oa_onoise_uv = $&vout"
setplot previous
set wr_singlescale
set wr_vecnames
wrdata oa_noise.txt onoise_spectrum

tran 2u 12m 0 2u
let idd = -i(vdd)
let vout = v(outp) - v(outn)
foreach step 0 1 2 3 4 5
  let from = 1m + 2m * $step
  let to = 2m + 2m * $step
  meas tran iavg avg idd from=$&from to=$&to
  meas tran vmax max vout from=$&from to=$&to
  meas tran vmin min vout from=$&from to=$&to
  let ua = iavg * 1e6
  let vpp = vmax - vmin
  echo "oa_idd_{$step}_ua = $&ua"
  echo "oa_vpp_{$step}_v = $&vpp"
end
.endc
.end
