Diam precharge buffer loop: phase margin by Tian probes at its feedback input, end and start of the charge
.include circuits/diam_pre.spice
.param vsup={vdd} rstart=1e12 rail=0
.param vrail={rail * vsup}

Vdd vdd 0 {vsup}
Ibias 0 vbn 1u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing nodes held at vcm, rep from vdd, no boost, 3 dB, precharge on
Vsum_p sum_p 0 {0.45 * vsup}
Vsum_n sum_n 0 {0.45 * vsup}
Vrep_p rep_p 0 {vsup}
Vrep_n rep_n 0 {vsup}
Iboost ibst 0 0
Vsel0 sel0 0 {vsup}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vpre pre 0 {vsup}

* microphone buffer, 1 kOhm and 100 nF a side
* At the start of the charge each capacitor still holds its rail, so the bench puts a source at
* that voltage across it through rstart (1 mOhm); at the end rstart is open.
Rsource_p src_p 0 1k
Rsource_n src_n 0 1k
Ccouple_p src_p inp 100n
Ccouple_n src_n inn 100n
Vstart_p inp start_p dc {vrail}
Vstart_n inn start_n dc {vrail}
Rstart_p start_p src_p {rstart}
Rstart_n start_n src_n {rstart}

* transconductor core and bias, FVF loop closed as in diam_gm
Xcore vdd 0 inp inn x_p x_n y_p y_n y_p y_n f_p f_n sum_p sum_n rep_p rep_n vbn
+ sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 diam_gm_core
Xbias vdd 0 inp inn x_p x_n y_p y_n f_p f_n sum_p sum_n ibst vbn
+ sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vicm vbp diam_gm_bias
Cw_x_p x_p 0 20f
Cw_x_n x_n 0 20f
Cw_f_p f_p 0 20f
Cw_f_n f_n 0 20f
Cw_y_p y_p 0 25f
Cw_y_n y_n 0 25f
Cw_inp inp 0 15f
Cw_inn inn 0 15f

* precharge buffer, opened between its output stage and the input switches
* Both of its loops pass there: the one through the sensed input, and the one through the bias
* resistors, which pull vicm (the buffer's reference) after the inputs.
Xpre vdd 0 inp inn vicm pre vbp out vbuf diam_pre_amp
Vi vbuf out dc 0 ac 0
Ii 0 vbuf dc 0 ac 0

.nodeset v(inp)={0.3 * vsup} v(inn)={0.3 * vsup} v(vicm)={0.3 * vsup}

.control
set pm_list = ( )
set ok = 1
set names = ( end low high )
foreach index 1 2 3
  set state = $names[$index]
  if $index = 1
    alterparam rstart = 1e12
    alterparam rail = 0
  end
  if $index = 2
    alterparam rstart = 1e-3
    alterparam rail = 0
  end
  if $index = 3
    alterparam rstart = 1e-3
    alterparam rail = 1
  end
  reset
  op

  * operating point: the sensed input at vicm, and at the start a branch current near 0.5 mA
  let err_mv = 1000 * max(abs(v(inp) - v(vicm)), abs(v(inn) - v(vicm)))
  let branch_ma = 1000 * abs(i(vstart_p))
  echo "vicm_{$state}_v = $&v(vicm)"
  echo "input_err_{$state}_mv = $&err_mv"
  echo "branch_{$state}_ma = $&branch_ma"
  if err_mv > 10
    echo "stb_precharge: $state inputs more than 10 mV from vicm"
    set ok = 0
  end
  if $index = 1
    if branch_ma > 0.01
      echo "stb_precharge: end state carries charging current"
      set ok = 0
    end
  else
    if branch_ma < 0.25
      echo "stb_precharge: $state state carries less than 0.25 mA a branch"
      set ok = 0
    end
  end

  * Tian: voltage injection, then current injection
  alter vi acmag = 1
  alter ii acmag = 0
  ac dec 20 10 1g
  let tv = -v(out) / v(vbuf)
  set plot_v = $curplot
  alter vi acmag = 0
  alter ii acmag = 1
  ac dec 20 10 1g
  alter ii acmag = 0
  let id = i(vi)
  let ti = id / (1 - id)
  let tv2 = {$plot_v}.tv
  let t = (tv2 * ti - 1) / (tv2 + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let t0 = tdb[0]
  let ph0 = tph[0]
  let fu = -1
  let phu = 1e9
  meas ac fu when tdb=0 fall=last
  meas ac phu find tph at=fu
  if fu <= 0
    echo "stb_precharge: no unity-gain crossing in the $state state"
    set ok = 0
  end
  if phu > 1e8
    echo "stb_precharge: no phase at the crossing in the $state state"
    set ok = 0
  end
  let pm = 180 + phu - 360 * floor((ph0 + 180) / 360)
  echo "t0_at_{$state}_db = $&t0"
  echo "ugf_at_{$state}_hz = $&fu"
  echo "pm_at_{$state}_deg = $&pm"
  set pm_list = ( $pm_list "$&pm" )
end

* the start is the worse of the two rails
let pm_end = $pm_list[1]
let pm_start = $pm_list[2]
if $pm_list[3] < pm_start
  let pm_start = $pm_list[3]
end
let pm_all = pm_end
if pm_start < pm_end
  let pm_all = pm_start
end
if $ok = 1
  echo "pm_end_deg = $&pm_end"
  echo "pm_start_deg = $&pm_start"
  echo "pm_deg = $&pm_all"
else
  echo "stb_precharge: operating point or crossing wrong, no phase margin printed"
end
.endc
.end
