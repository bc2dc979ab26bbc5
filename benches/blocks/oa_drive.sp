diam_oa alone at 0.4 V peak a side into RF, the modulator and an extra load, at least 35 uA peak a side
.include circuits/diam_oa.spice
.param ipeak=14u idc=0

Vdd vdd 0 {vdd}
Ibias 0 vbn 1u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier split at its outputs as in stb_oa, with an ammeter before the loads
Xoa_core vdd 0 sum_p sum_n drive_p drive_n vcm vbn ocm diam_oa_core
Vout_p drive_p outp 0
Vout_n drive_n outn 0
Xoa_sense outp outn ocm 0 diam_oa_cms
Xoa_fb fb_p fb_n sum_p sum_n 0 diam_oa_fb

* loop probes between the outputs and the feedback network
Vprobe_p fb_p outp dc 0 ac 0
Iprobe_p 0 fb_p dc 0 ac 0
Vprobe_n fb_n outn dc 0 ac 0
Iprobe_n 0 fb_n dc 0 ac 0

* transconductor as a current drive, with its output capacitance and the wires (estimate)
Isig_p 0 sum_p dc {idc} sin(0 {ipeak} 1k 0.1m)
Isig_n 0 sum_n dc {-idc} sin(0 {-ipeak} 1k 0.1m)
Csum_p sum_p 0 1.3p
Csum_n sum_n 0 1.3p

* modulator load
Vmod_ref mod_ref 0 {0.45 * vdd}
Cload_p outp 0 5p
Cload_n outn 0 5p
Rload_p outp mod_ref 65k
Rload_n outn mod_ref 65k

* Extra 20 kOhm a side: with RF at its high corner and the modulator, 0.4 V peak still asks
* for more than 35 uA.
Rextra_p outp mod_ref 20k
Rextra_n outn mod_ref 20k

* one feedback unit, to scale the drive to 0.4 V peak a side
Vunit unit 0 0.8
Xunit unit 0 0 sky130_fd_pr__res_high_po w=4 l=2.4

.save v(sum_p) v(sum_n) v(outp) v(outn) v(fb_p) v(fb_n) i(vout_p) i(vout_n) i(vunit) i(vdd)
.save i(vprobe_p) i(vprobe_n)
.save @m.xoa_core.xon_p.msky130_fd_pr__nfet_01v8[id]
.save @m.xoa_core.xop_p.msky130_fd_pr__pfet_01v8_lvt[id]
.save @m.xoa_core.xon_n.msky130_fd_pr__nfet_01v8[id]
.save @m.xoa_core.xop_n.msky130_fd_pr__pfet_01v8_lvt[id]

.control
foreach held 0 1

  * at idle, then held at the positive peak by DC drive
  set state = idle
  if $held = 1
    set state = peak
    alterparam idc = $drive
    reset
  end
  op
  if $held = 0
    let rf = -96 * 0.8 / i(vunit)
    let rf_kohm = rf / 1e3
    let drive = 0.4 / rf
    set drive = "$&drive"
    let idd = -1e6 * i(vdd)
    let iq = 1e6 * abs(@m.xoa_core.xon_p.msky130_fd_pr__nfet_01v8[id])
    echo "rf_kohm = $&rf_kohm"
    echo "idd_ua = $&idd"
    echo "out_iq_ua = $&iq"
  else
    let swing = v(outp) - v(outn)
    let source = 1e6 * i(vout_p)
    let sink = -1e6 * i(vout_n)
    echo "peak_vout_v = $&swing"
    echo "peak_source_ua = $&source"
    echo "peak_sink_ua = $&sink"
  end

  * differential loop gain, voltage then current injection
  alter @vprobe_p[acmag] = 1
  alter @vprobe_n[acmag] = -1
  ac dec 20 100 100meg
  alter @vprobe_p[acmag] = 0
  alter @vprobe_n[acmag] = 0
  alter @iprobe_p[acmag] = 1
  alter @iprobe_n[acmag] = -1
  ac dec 20 100 100meg
  alter @iprobe_p[acmag] = 0
  alter @iprobe_n[acmag] = 0
  let idiff = (ac2.i(vprobe_p) - ac2.i(vprobe_n)) / 2
  let tv = -(ac1.v(outp) - ac1.v(outn)) / (ac1.v(fb_p) - ac1.v(fb_n))
  let ti = idiff / (1 - idiff)
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac t3k find tdb at = 3k
  meas ac ugf when tmag = 1 fall = 1
  meas ac crossing find tph when tmag = 1 fall = 1
  let pm = 180 + crossing
  echo "loop_3k_{$state}_db = $&t3k"
  echo "pm_{$state}_deg = $&pm"
  destroy all
end

* full swing at 1 kHz
alterparam idc = 0
alterparam ipeak = $drive
reset
tran 0.5u 3m 0 0.5u

* current each output gives, both directions, over the last two periods
meas tran source_p max i(vout_p) from=1m to=3m
meas tran sink_p min i(vout_p) from=1m to=3m
meas tran source_n max i(vout_n) from=1m to=3m
meas tran sink_n min i(vout_n) from=1m to=3m
let peak_ua = 1e6 * min(min(source_p, -sink_p), min(source_n, -sink_n))
echo "out_peak_ua = $&peak_ua"

* least current in any output device
let ion_p = abs(@m.xoa_core.xon_p.msky130_fd_pr__nfet_01v8[id])
let iop_p = abs(@m.xoa_core.xop_p.msky130_fd_pr__pfet_01v8_lvt[id])
let ion_n = abs(@m.xoa_core.xon_n.msky130_fd_pr__nfet_01v8[id])
let iop_n = abs(@m.xoa_core.xop_n.msky130_fd_pr__pfet_01v8_lvt[id])
meas tran ion_p_least min ion_p from=1m to=3m
meas tran iop_p_least min iop_p from=1m to=3m
meas tran ion_n_least min ion_n from=1m to=3m
meas tran iop_n_least min iop_n from=1m to=3m
let least_ua = 1e6 * min(min(ion_p_least, iop_p_least), min(ion_n_least, iop_n_least))
echo "out_least_ua = $&least_ua"

let verr = v(sum_p) - v(sum_n)
let vout = v(outp) - v(outn)
wrdata thd.txt verr vout
echo "ftone = 1000" > thd_windows.txt
echo "start = 1e-3" >> thd_windows.txt
echo "stop = 3e-3" >> thd_windows.txt
.endc
.end
