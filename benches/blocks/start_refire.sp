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

* first one-shot, then the gap at each of the next two ends
meas tran on1 when v(pren)=half rise=1
meas tran off1 when v(pren)=half fall=1
meas tran on2 when v(pren)=half rise=2
meas tran off2 when v(pren)=half fall=2
meas tran on3 when v(pren)=half rise=3
let oneshot_ms = 1e3 * (off1 - on1)
let second_ms = 1e3 * (off2 - on2)
let gap_us = 1e6 * max(on2 - off1, on3 - off2)
echo "oneshot_ms = $&oneshot_ms"
echo "second_ms = $&second_ms"
echo "refire_gap_us = $&gap_us"

* once vicm is back, the last one-shot ends and nothing fires again
meas tran last_off when v(pren)=half fall=4
meas tran pren_end find v(pren) at=7m
let last_ms = 1e3 * last_off
echo "last_end_ms = $&last_ms"
echo "pren_end_v = $&pren_end"
.endc
.end
