Diam differential output offset at 15 dB, idle and test-mode bias
.param vsup={vdd} vsup_start={vdd} vsup_ac=0 ftone=1k
.param gain_code=4 tm_level=0 pre_level=0
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/static_control.inc

.control
set worst = 0
foreach tm 0 1
  alterparam tm_level = $tm
  reset
  op
  let vos = 1000 * (v(outp) - v(outn))
  echo "vos_tm{$tm}_mv = $&vos"
  let previous = $worst
  if abs(vos) > abs(previous)
    set worst = "$&vos"
  end
end
let vos = $worst
echo "vos_mv = $&vos"
.endc
.end
