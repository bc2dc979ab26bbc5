diam_gm alone: ladder gain at 1 kHz and operating point, five settings, idle and full bias
.include circuits/diam_gm.spice
.param gain_code=0 iboost=0

Vdd vdd 0 {vdd}
Ibias 0 vbn 1u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing nodes held at vcm, as the output amplifier does
Vsum_p sum_p 0 {0.45 * vdd}
Vsum_n sum_n 0 {0.45 * vdd}
Vrep_p rep_p 0 {vdd}
Vrep_n rep_n 0 {vdd}
Iboost ibst 0 {iboost}

Vsel0 sel0 0 {vdd * (gain_code == 0)}
Vsel1 sel1 0 {vdd * (gain_code == 1)}
Vsel2 sel2 0 {vdd * (gain_code == 2)}
Vsel3 sel3 0 {vdd * (gain_code == 3)}
Vsel4 sel4 0 {vdd * (gain_code == 4)}
Vpre pre 0 0

* microphone buffer, 1 kOhm and 100 nF a side
Vsig sig_p 0 dc 0 ac 0.5
Esig sig_n 0 sig_p 0 -1
Rsource_p sig_p src_p 1k
Rsource_n sig_n src_n 1k
Ccouple_p src_p inp 100n
Ccouple_n src_n inn 100n

Xgm vdd 0 inp inn sum_p sum_n rep_p rep_n ibst vbn sel0 sel1 sel2 sel3 sel4 pre diam_gm

* one project unit, to scale R1
Vunit unit 0 0.8
Xunit unit 0 0 sky130_fd_pr__res_high_po w=4 l=2.4

.control
foreach tm 0 1
  if $tm = 0
    alterparam iboost = 0
  else
    alterparam iboost = 4.25u
  end
  foreach code 0 1 2 3 4
    alterparam gain_code = $code
    reset
    op
    let runit = -0.8 / i(vunit)
    set runit = "$&runit"
    let idd = -i(vdd) * 1e6
    let im2 = (@m.xgm.xfvf.xm2_p0.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xfvf.xm2_p1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xfvf.xm2_p2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xgm.xfvf.xm2_p3.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
    let isense = (@m.xgm.xfvf.xs{$code}_p.xns.msky130_fd_pr__nfet_01v8[id] - @m.xgm.xfvf.xs{$code}_p.xps.msky130_fd_pr__pfet_01v8[id]) * 1e9
    let isum = (i(vsum_p) + i(vsum_n)) * 1e9
    let xp = v(xgm.x_p)
    let xn = v(xgm.x_n)
    let yp = v(xgm.y_p)
    let fp = v(xgm.f_p)
    let vi = v(xgm.vicm)
    echo "op_tm{$tm}_code{$code}: x_p $&xp x_n $&xn y_p $&yp f_p $&fp vicm $&vi im2_ua $&im2 isense_na $&isense isum_dc_na $&isum"
    echo "idd_tm{$tm}_code{$code}_ua = $&idd"
    ac lin 1 1k 1k
    let units = 136
    if $code = 1
      let units = 96
    end
    if $code = 2
      let units = 68
    end
    if $code = 3
      let units = 48
    end
    if $code = 4
      let units = 34
    end
    let r1 = units * $runit
    let ratio = (i(vsum_p) - i(vsum_n)) / 2 * r1 / (v(inp) - v(inn))
    let err = db(ratio)
    let ph = 180 / pi * ph(ratio)
    echo "err_tm{$tm}_code{$code}_db = $&err"
    echo "phase_tm{$tm}_code{$code}_deg = $&ph"
  end
end
.endc
.end
