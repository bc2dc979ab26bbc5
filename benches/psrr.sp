Diam input-referred PSRR at 217 Hz, 15 dB, supply 50 mV inside its range
.param vsup={vsup_psrr} vsup_start={vsup_psrr} vsup_ac=0 ftone=1k
.param gain_code=4 tm_level=0 pre_level=0
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/static_control.inc

* The signal gain (source 0) and the supply's path to the output (source 1) are taken in two
* runs, with the other source's ac value at zero. Operating points are found and checked as in
* gain.sp.
.control
optran 0 0 1 0 10u 0
option keepopinfo
let supply = @vsupply[dc]
set worst = 1000
set failed = 0
foreach tm 0 1
  let level = $tm * supply
  alter vtmode dc = $&level
  foreach source 0 1
    if $source = 0
      alter @vsig[acmag] = 0.5
      alter @vsupply[acmag] = 0
    else
      alter @vsig[acmag] = 0
      alter @vsupply[acmag] = 1
    end
    destroy all
    ac lin 1 217 217
    strcmp analysis $curplot const
    if $analysis = 0
      echo "Error: psrr operating point at tm $tm source $source was not found"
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
      echo "Error: psrr operating point at tm $tm source $source is $&off V away from 0.45 vsup"
      set failed = 1
    end

    if $source = 0
      let signal_gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
      set keep_gain = "$&signal_gain"
    else
      let supply_gain = abs((v(outp) - v(outn)) / v(vsupply))
      let psrr = db($keep_gain / supply_gain)
      echo "psrr_tm{$tm}_db = $&psrr"
      let previous = $worst
      if psrr < previous
        set worst = "$&psrr"
      end
    end
  end
end

* no figure unless all four points were found in the intended state
if $failed = 0
  let psrr = $worst
  echo "psrr_db = $&psrr"
end
.endc
.end
