Diam FVF local loop: phase margin by Tian probes at y, five settings, idle and full bias
.param gain_code=0 iboost=0 vsup={vdd}

Vdd vdd 0 {vsup}
Ibias 0 vbn 1u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing nodes held at vcm, rep from vdd, boost from an ideal sink
Vsum_p sum_p 0 {0.45 * vsup}
Vsum_n sum_n 0 {0.45 * vsup}
Vrep_p rep_p 0 {vsup}
Vrep_n rep_n 0 {vsup}
Iboost ibst 0 {iboost}

Vsel0 sel0 0 {vsup * (gain_code == 0)}
Vsel1 sel1 0 {vsup * (gain_code == 1)}
Vsel2 sel2 0 {vsup * (gain_code == 2)}
Vsel3 sel3 0 {vsup * (gain_code == 3)}
Vsel4 sel4 0 {vsup * (gain_code == 4)}
Vpre pre 0 0

* microphone buffer, 1 kOhm and 100 nF a side
Rsource_p src_p 0 1k
Rsource_n src_n 0 1k
Ccouple_p src_p inp 100n
Ccouple_n src_n inn 100n

Xcore vdd 0 inp inn x_p x_n y_p y_n yg_p yg_n f_p f_n sum_p sum_n rep_p rep_n vbn
+ sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 diam_gm_core
Xbias vdd 0 inp inn x_p x_n y_p y_n f_p f_n sum_p sum_n ibst vbn
+ sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vicm vbp diam_gm_bias
* precharge buffer, off, for its load on the inputs
Xpre vdd 0 inp inn vicm pre vbp vbn diam_pre

* wires between core and bias, as in diam_gm
Cw_x_p x_p 0 20f
Cw_x_n x_n 0 20f
Cw_f_p f_p 0 20f
Cw_f_n f_n 0 20f
Cw_inp inp 0 15f
Cw_inn inn 0 15f
* the wire that joins y to yg in diam_gm, on the y side of the probe
Cw_y_p y_p 0 25f
Cw_y_n y_n 0 25f

* loop opened between M1 drain (y) and the M2, M3, M4 gates (yg)
Vi_p yg_p y_p dc 0 ac 0
Vi_n yg_n y_n dc 0 ac 0
Ii_p 0 yg_p dc 0 ac 0
Ii_n 0 yg_n dc 0 ac 0

.control
set worst_idle = 180
set worst_full = 180
set ugf_idle = 0
set ugf_full = 0
foreach tm 0 1
  if $tm = 0
    alterparam iboost = 0
  else
    alterparam iboost = 4.25u
  end
  foreach code 0 1 2 3 4
    alterparam gain_code = $code
    foreach mode 1 -1
      reset
      alter vi_p acmag = 1
      alter vi_n acmag = $mode
      alter ii_p acmag = 0
      alter ii_n acmag = 0
      ac dec 20 10 1g
      let tv = -(v(y_p) + $mode * v(y_n)) / (v(yg_p) + $mode * v(yg_n))
      set plot_v = $curplot
      alter vi_p acmag = 0
      alter vi_n acmag = 0
      alter ii_p acmag = 1
      alter ii_n acmag = $mode
      ac dec 20 10 1g
      let id = (i(vi_p) + $mode * i(vi_n)) / 2
      let ti = id / (1 - id)
      let tv2 = {$plot_v}.tv
      let t = (tv2 * ti - 1) / (tv2 + ti + 2)
      let tdb = db(t)
      let tph = 180 / pi * cph(t)
      let t0 = tdb[0]
      let ph0 = tph[0]
      meas ac fu when tdb=0 fall=1
      meas ac phu find tph at=fu
      let pm = 180 + phu - 360 * floor((ph0 + 180) / 360)
      echo "pm_tm{$tm}_code{$code}_mode{$mode}: t0_db $&t0 ph0_deg $&ph0 fu_hz $&fu pm_deg $&pm"
      if $tm = 0
        if pm < $worst_idle
          set worst_idle = "$&pm"
          set ugf_idle = "$&fu"
        end
      else
        if pm < $worst_full
          set worst_full = "$&pm"
          set ugf_full = "$&fu"
        end
      end
    end
  end
end
let pm_idle = $worst_idle
let pm_full = $worst_full
let pm_all = pm_idle
if pm_full < pm_idle
  let pm_all = pm_full
end
let fu_idle = $ugf_idle
let fu_full = $ugf_full
echo "pm_idle_deg = $&pm_idle"
echo "pm_full_deg = $&pm_full"
echo "ugf_idle_hz = $&fu_idle"
echo "ugf_full_hz = $&fu_full"
echo "pm_deg = $&pm_all"
.endc
.end
