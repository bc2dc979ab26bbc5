Diam summing-node common-mode loop gain, idle and full bias
.include circuits/diam_cmfb.spice
.include circuits/diam_gm.spice
.param tm_level=0

* supply through 1 Ohm, bias current from its own supply
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 1
Vbias_supply bias_supply 0 3.3
Ibias bias_supply ibias 1u
Rbias_shunt bias_supply ibias 100meg
Cbias_shunt bias_supply ibias 1p

* the other blocks and the master bias, wired as in diam_core
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xgm vdd 0 inp inn sum_p sum_n rep_p rep_n ibst ibias sel0 sel1 sel2 sel3 sel4 pre diam_gm
Xenv vdd 0 rep_p rep_n ibst env ibias tmode pre diam_env
Xtmux vdd 0 env atest tmode diam_tmux
Ratest atest 0 1meg
Catest atest 0 10p

* 3 dB, the THD setting
Vsel0 sel0 0 {vdd}
Vsel1 sel1 0 0
Vsel2 sel2 0 0
Vsel3 sel3 0 0
Vsel4 sel4 0 0
Vtmode tmode 0 {vdd * tm_level}
Vpre pre 0 0

* microphone buffer, quiet
Rsource_p 0 src_p 1k
Rsource_n 0 src_n 1k
Ccouple_p src_p inp 100n
Ccouple_n src_n inn 100n

* wire loads between blocks (estimate)
Cw_sum_p sum_p 0 30f
Cw_sum_n sum_n 0 30f
Cw_rep_p rep_p 0 15f
Cw_rep_n rep_n 0 15f
Cw_ibst ibst 0 20f
Cw_vbn ibias 0 40f
Cw_vcm vcm 0 20f

Xoa vdd 0 sum_p sum_n outp outn vcm ibias diam_oa

* summing-node common-mode loop split at ctl
Xcmfb_ota vdd 0 sum_p sum_n vcm ibias ctl_drive diam_cmfb_ota
Xcmfb_out vdd 0 sum_p sum_n ibias ctl_load diam_cmfb_out
Vprobe ctl_load ctl_drive dc 0 ac 0
Iprobe 0 ctl_load dc 0 ac 0

* modulator load
Vmod_ref mod_ref 0 {0.45 * vdd}
Cload_p outp 0 5p
Cload_n outn 0 5p
Rload_p outp mod_ref 65k
Rload_n outn mod_ref 65k

.control
set pm_cmfb = 360
foreach tm 0 1
  alterparam tm_level = $tm
  reset
  op
  echo "sum_p_tm{$tm}_v = $&v(sum_p)"
  echo "ctl_tm{$tm}_v = $&v(ctl_load)"
  alter @vprobe[acmag] = 1
  ac dec 20 1 1g
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 20 1 1g
  alter @iprobe[acmag] = 0
  let tv = -ac1.v(ctl_drive) / ac1.v(ctl_load)
  let ti = ac2.i(vprobe) / (1 - ac2.i(vprobe))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac ugf when tmag = 1 fall = 1
  meas ac phase find tph when tmag = 1 fall = 1
  meas ac tlow find tdb at = 10
  echo "t10_cmfb_tm{$tm}_db = $&tlow"
  let pm = 180 + phase
  echo "ugf_cmfb_tm{$tm}_hz = $&ugf"
  echo "pm_cmfb_tm{$tm}_deg = $&pm"
  if pm < $pm_cmfb
    set pm_cmfb = "$&pm"
  end
  destroy all
end
echo "pm_deg = $pm_cmfb"
.endc
.end
