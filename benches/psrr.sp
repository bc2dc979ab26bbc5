Diam input-referred PSRR at 217 Hz, 15 dB, supply 50 mV inside its range
.param vsup={vsup_psrr} vsup_start={vsup_psrr} vsup_ac=0 ftone=1k
.param gain_code=4 tm_level=0 pre_level=0
.include circuits/diam_core.spice
.include benches/include/fixture.inc
.include benches/include/static_control.inc

* The signal gain and the supply's path to the output are taken in two runs, with the other
* source's ac value at zero. Reset undoes an alter, so each alter follows its reset.
.control
set worst = 1000
foreach tm 0 1
  alterparam tm_level = $tm
  alterparam vsup_ac = 0
  reset
  alter @vsig[acmag] = 0.5
  ac lin 1 217 217
  let signal_gain = abs((v(outp) - v(outn)) / (v(inp) - v(inn)))
  set keep_gain = "$&signal_gain"
  alterparam vsup_ac = 1
  reset
  alter @vsig[acmag] = 0
  ac lin 1 217 217
  let supply_gain = abs((v(outp) - v(outn)) / v(vsupply))
  let psrr = db($keep_gain / supply_gain)
  echo "psrr_tm{$tm}_db = $&psrr"
  let previous = $worst
  if psrr < previous
    set worst = "$&psrr"
  end
end
let psrr = $worst
echo "psrr_db = $&psrr"
.endc
.end
