Diam gain at 1 kHz, five settings, idle and full bias
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k
.param gain_code=0 tm_level=0 pre_level=0
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/static_control.inc

* The settings are switched with alter, so the netlist is read once.
* From the fixture's guess, Newton alone does not converge on this chain, and gmin stepping
* stalls and then fails. optran therefore goes straight to source stepping, which takes a third
* to a half of the iterations. The transient fallback is off because the ac after it is wrong
* (the coupling capacitors are still charging), so a point that does not converge stops the
* run. A point must also land in the intended state, with the outputs and summing nodes within
* 0.1 vsup of 0.45 vsup.
.control
optran 0 0 1 0 10u 0
option keepopinfo
let supply = @vsupply[dc]
set err_idle = 0
set err_full = 0
set failed = 0
foreach tm 0 1
  let level = $tm * supply
  alter vtmode dc = $&level
  foreach code 0 1 2 3 4
    foreach bit 0 1 2 3 4
      if $bit = $code
        alter vsel{$bit} dc = $&supply
      else
        alter vsel{$bit} dc = 0
      end
    end
    destroy all
    ac lin 1 1k 1k
    strcmp analysis $curplot const
    if $analysis = 0
      echo "Error: gain operating point at tm $tm code $code was not found"
      set failed = 1
      continue
    end

    * operating point in the intended state
    let levels = vector(4)
    let levels[0] = op1.outp
    let levels[1] = op1.outn
    let levels[2] = op1.xcore.sum_p
    let levels[3] = op1.xcore.sum_n
    let off = vecmax(abs(levels - 0.45 * supply))
    if off > 0.1 * supply
      echo "Error: gain operating point at tm $tm code $code is $&off V away from 0.45 vsup"
      set failed = 1
    end

    let ratio = (v(outp) - v(outn)) / (v(inp) - v(inn))
    let gain = db(ratio)
    let phase = 180 / pi * ph(ratio)
    let err = real(gain) - 3 * ($code + 1)
    echo "gain_tm{$tm}_code{$code}_db = $&err"
    echo "phase_tm{$tm}_code{$code}_deg = $&phase"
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

* no figure unless all ten points were found in the intended state
if $failed = 0
  let idle = $err_idle
  let full = $err_full
  let both = idle
  if abs(full) > abs(idle)
    let both = full
  end
  echo "err_idle_db = $&idle"
  echo "err_full_db = $&full"
  echo "err_db = $&both"
end
.endc
.end
