Diam gain at 1 kHz, five settings, idle and full bias
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k
.param gain_code=0 tm_level=0 pre_level=0
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/static_control.inc

.control
set err_idle = 0
set err_full = 0
foreach tm 0 1
  foreach code 0 1 2 3 4
    alterparam gain_code = $code
    alterparam tm_level = $tm
    reset
    ac lin 1 1k 1k
    let ratio = (v(outp) - v(outn)) / (v(inp) - v(inn))
    let gain = db(ratio)
    let phase = 180 / pi * ph(ratio)
    let err = real(gain) - 3 * ($code + 1)
    echo "gain_tm{$tm}_code{$code}_db = $&err"
    echo "phase_tm{$tm}_code{$code}_deg = $&phase"
    let sense = 1e9 * (@m.xcore.xgm.xcore.xs{$code}_p.xns.msky130_fd_pr__nfet_01v8[id] - @m.xcore.xgm.xcore.xs{$code}_p.xps.msky130_fd_pr__pfet_01v8[id])
    echo "sense_tm{$tm}_code{$code}_na = $&sense"
    if $tm = 0
      let previous = $err_idle
      if abs(err) > abs(previous)
        set err_idle = "$&err"
      end
    else
      let previous = $err_full
      if abs(err) > abs(previous)
        set err_full = "$&err"
      end
    end
  end
end
let idle = $err_idle
let full = $err_full
let both = idle
if abs(full) > abs(idle)
  let both = full
end
echo "err_idle_db = $&idle"
echo "err_full_db = $&full"
echo "err_db = $&both"
.endc
.end
