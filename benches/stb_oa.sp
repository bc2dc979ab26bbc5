Diam output amplifier loop gain, differential and common mode, idle and full bias
.include circuits/diam_oa.spice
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

Xcmfb vdd 0 sum_p sum_n vcm ibias diam_cmfb

* output amplifier split at its outputs and at the common-mode sense node
Xoa_core vdd 0 sum_p sum_n outp outn vcm ibias ocm_load diam_oa_core
Xoa_sense outp outn ocm_drive 0 diam_oa_cms
Xoa_fb fb_p fb_n sum_p sum_n 0 diam_oa_fb

* probes: differential at the outputs, common mode at ocm
Vprobe_p fb_p outp dc 0 ac 0
Iprobe_p 0 fb_p dc 0 ac 0
Vprobe_n fb_n outn dc 0 ac 0
Iprobe_n 0 fb_n dc 0 ac 0
Vprobe_cm ocm_load ocm_drive dc 0 ac 0
Iprobe_cm 0 ocm_load dc 0 ac 0

* modulator load
Vmod_ref mod_ref 0 {0.45 * vdd}
Cload_p outp 0 5p
Cload_n outn 0 5p
Rload_p outp mod_ref 65k
Rload_n outn mod_ref 65k

.control
set pm_dm = 360
set pm_cm = 360
foreach tm 0 1
  alterparam tm_level = $tm
  reset
  op
  echo "outp_tm{$tm}_v = $&v(outp)"
  echo "sum_p_tm{$tm}_v = $&v(sum_p)"

  * differential loop: voltage, then current injection
  alter @vprobe_p[acmag] = 1
  alter @vprobe_n[acmag] = -1
  ac dec 20 10 1g
  alter @vprobe_p[acmag] = 0
  alter @vprobe_n[acmag] = 0
  alter @iprobe_p[acmag] = 1
  alter @iprobe_n[acmag] = -1
  ac dec 20 10 1g
  alter @iprobe_p[acmag] = 0
  alter @iprobe_n[acmag] = 0
  let idiff = (ac2.i(vprobe_p) - ac2.i(vprobe_n)) / 2
  let tv = -(ac1.v(outp) - ac1.v(outn)) / (ac1.v(fb_p) - ac1.v(fb_n))
  let ti = idiff / (1 - idiff)
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac ugf when tmag = 1 fall = 1
  meas ac phase find tph when tmag = 1 fall = 1
  meas ac t3k find tdb at = 3k
  echo "t3k_dm_tm{$tm}_db = $&t3k"
  let pm = 180 + phase
  echo "ugf_dm_tm{$tm}_hz = $&ugf"
  echo "pm_dm_tm{$tm}_deg = $&pm"
  if pm < $pm_dm
    set pm_dm = "$&pm"
  end

  * output common-mode loop
  alter @vprobe_cm[acmag] = 1
  ac dec 20 10 1g
  alter @vprobe_cm[acmag] = 0
  alter @iprobe_cm[acmag] = 1
  ac dec 20 10 1g
  alter @iprobe_cm[acmag] = 0
  let tv = -ac3.v(ocm_drive) / ac3.v(ocm_load)
  let ti = ac4.i(vprobe_cm) / (1 - ac4.i(vprobe_cm))
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac ugf when tmag = 1 fall = 1
  meas ac phase find tph when tmag = 1 fall = 1
  let pm = 180 + phase
  echo "ugf_cm_tm{$tm}_hz = $&ugf"
  echo "pm_cm_tm{$tm}_deg = $&pm"
  if pm < $pm_cm
    set pm_cm = "$&pm"
  end
  destroy all
end
echo "pm_dm_deg = $pm_dm"
echo "pm_cm_deg = $pm_cm"
.endc
.end
