diam_gm_core with its schematic bias: transconductance against 1/R1 at 1 kHz, 15 dB, idle bias
.include circuits/diam_gm_bias.spice

Vdd vdd 0 {vdd}
Ibias 0 vbn 1u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing nodes held at vcm, as the output amplifier does
Vsum_p sum_p 0 {0.45 * vdd}
Vsum_n sum_n 0 {0.45 * vdd}
Vrep_p rep_p 0 {vdd}
Vrep_n rep_n 0 {vdd}
Iboost ibst 0 0

* 15 dB: sel4 alone high, the bias leaf's inverters give selb
Vsel0 sel0 0 0
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 {vdd}
Vpre pre 0 0

* microphone buffer, 1 kOhm and 100 nF a side
Vsig sig_p 0 dc 0 ac 0.5
Esig sig_n 0 sig_p 0 -1
Rsource_p sig_p src_p 1k
Rsource_n sig_n src_n 1k
Ccouple_p src_p inp 100n
Ccouple_n src_n inn 100n

* FVF loop closed at the core's pins (y to yg)
Xcore vdd 0 inp inn x_p x_n y_p y_n y_p y_n f_p f_n sum_p sum_n rep_p rep_n vbn
+ sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 diam_gm_core
Xbias vdd 0 inp inn x_p x_n y_p y_n f_p f_n sum_p sum_n ibst vbn
+ sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vicm vbp diam_gm_bias

* one project unit, to scale R1
Vunit unit 0 0.8
Xunit unit 0 0 sky130_fd_pr__res_high_po w=4 l=2.4

.control
op
let runit = -0.8 / i(vunit)
set runit = "$&runit"
let xp = v(x_p)
let xn = v(x_n)
let yp = v(y_p)
let fp = v(f_p)
echo "op: runit $&runit x_p $&xp x_n $&xn y_p $&yp f_p $&fp"
ac lin 1 1k 1k
* R1 at 15 dB is 34 units
let r1 = 34 * $runit
let ratio = (i(vsum_p) - i(vsum_n)) / 2 * r1 / (v(inp) - v(inn))
let gain = real(ratio)
let err = db(ratio)
let ph = 180 / pi * ph(ratio)
echo "gm_phase_deg $&ph"
* A unit outside 0.2 to 5 kOhm or a ratio of the wrong sign means a broken run: print no figure.
if ($runit > 200) & ($runit < 5000) & (gain > 0)
  echo "gm_err_db = $&err"
else
  echo "no gm_err_db: unit $runit Ohm, real part of the ratio $&gain"
end
.endc
.end
