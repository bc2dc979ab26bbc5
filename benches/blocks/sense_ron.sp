Diam tap switches: sense switch on-resistance over the tap swing, schematic core
* x sweeps from 0.6 V to vdd - 0.3 V, past the FVF source's range at 3 dB full scale at every
* corner. The force side is left open, so 1 uA into the tap returns through the sense switch alone.
.include circuits/diam_gm_core.spice

Vdd vdd 0 {vdd}
Vsel sel 0 {vdd}
Vselb selb 0 0
Vx x 0 0.9
Itap 0 tap 1u
Rforce f 0 1e12
Xswitch f x tap sel selb vdd 0 diam_gm_tap
.csparam top={vdd - 0.3}

.control
dc vx 0.6 $&top 0.005
let ron = (v(tap) - v(x)) / 1u
let worst = vecmax(ron)
echo "sense_ron_max_ohm = $&worst"
.endc
.end
