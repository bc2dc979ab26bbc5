Diam differential output offset at 15 dB, idle and test-mode bias
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k
.param gain_code=4 tm_level=0 pre_level=0
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/static_control.inc

* Operating points are found and checked as in gain.sp.
.control
optran 0 0 1 0 10u 0
let supply = @vsupply[dc]
set worst = 0
set failed = 0
foreach tm 0 1
  let level = $tm * supply
  alter vtmode dc = $&level
  destroy all
  op
  strcmp analysis $curplot const
  if $analysis = 0
    echo "Error: offset operating point at tm $tm was not found"
    set failed = 1
  else

    * operating point in the intended state
    let levels = vector(4)
    let levels[0] = v(outp)
    let levels[1] = v(outn)
    let levels[2] = v(xcore.sum_p)
    let levels[3] = v(xcore.sum_n)
    let off = vecmax(abs(levels - 0.45 * supply))
    if off > 0.1 * supply
      echo "Error: offset operating point at tm $tm is $&off V away from 0.45 vsup"
      set failed = 1
    end

    let vos = 1000 * (v(outp) - v(outn))
    echo "vos_tm{$tm}_mv = $&vos"
    let previous = $worst
    if abs(vos) > abs(previous)
      set worst = "$&vos"
    end
  end
end

* no figure unless both points were found in the intended state
if $failed = 0
  let vos = $worst
  echo "vos_mv = $&vos"
end
.endc
.end
