Diam start-up path: one-shot length and re-firing with vicm held low
* vicm falls at 0.2 ms and is held at vss for 4.5 ms, more than three one-shots
.param vicm_op={0.3 * vdd} fall=0.2m rise=4.7m
.include circuits/diam_start.spice

Vdd vdd 0 {vdd}
Vpre pre 0 0

* bias as in the chain: 1 uA into the vbn diode, vbp from two units
Ibias vdd vbn 1u
XNbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNref vbp vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xref0 vbp vbp vdd 0 diam_start_src
Xref1 vbp vbp vdd 0 diam_start_src

Vvicm vicm 0 pwl(0 {vicm_op} {fall} {vicm_op} {fall + 1u} 0 {rise} 0 {rise + 1u} {vicm_op})

Xstart vdd 0 vicm vbp vbn pre pren diam_start

.control
tran 1u 7m 0 1u
let half = 0.5 * @vdd[dc]

* restarts of the timer while vicm is low; the hold runs on across each of them
meas tran fire1 when v(xstart.t)=half rise=1
meas tran fire2 when v(xstart.t)=half rise=2
meas tran fire3 when v(xstart.t)=half rise=3
meas tran pren_on when v(pren)=half rise=1
meas tran pren_off when v(pren)=half fall=1
let restart_ms = 1e3 * (fire2 - fire1)
let next_ms = 1e3 * (fire3 - fire2)
let held_ms = 1e3 * (pren_off - pren_on)
echo "restart_ms = $&restart_ms"
echo "next_restart_ms = $&next_ms"
echo "held_ms = $&held_ms"

* once vicm is back, the hold ends one one-shot after the last restart
meas tran fire_last when v(xstart.t)=half rise=last
meas tran pren_end find v(pren) at=7m
let oneshot_ms = 1e3 * (pren_off - fire_last)
echo "oneshot_ms = $&oneshot_ms"
echo "pren_end_v = $&pren_end"
.endc
.end
