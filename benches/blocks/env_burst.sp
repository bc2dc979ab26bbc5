diam_env full-scale burst: attack, clamp and decay

.param t_on=1m t_off=3m fsig=1k
.param i_idle=0.375u i_sig=1.78u mism=0.01

* supply, master diode and control
Vdd vdd 0 {vdd}
Ibias 0 vbn 1u
XMM vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtm tmode 0 0
Vpre pre 0 pwl(0 {vdd} 200u {vdd} 202u 0)

* boost read at a fixed pin voltage
Vbs bsup 0 {vdd-0.6}
Vib bsup ibst 0

* replica sinks of diam_gm: eighth of M2 at 3 uA + 4*I_bst, 1% mismatch each way,
* cut at zero as the real drains are; the burst starts and ends at a signal peak
Bgate gate 0 V = (uramp(time-t_on) - uramp(time-t_on-2u) - uramp(time-t_off) + uramp(time-t_off-2u))/2u
Bp rep_p 0 I = max((1+mism)*(i_idle + 0.5*i(Vib)) + {i_sig}*v(gate)*cos(2*pi*fsig*(time-t_on)), 0)
Bn rep_n 0 I = max((1-mism)*(i_idle + 0.5*i(Vib)) - {i_sig}*v(gate)*cos(2*pi*fsig*(time-t_on)), 0)

Xenv vdd 0 rep_p rep_n ibst env vbn tmode pre diam_env
Xmux vdd 0 env atest tmode diam_tmux
Rt atest 0 1meg
Ct atest 0 10p

* held value of the boost at burst end, so the run stops at its 30% point
Bib ib 0 V = i(Vib)*1e6
Shold ib held hctl 0 swhold
Vhctl hctl 0 pwl(0 1 {t_off-1u} 1 {t_off} 0)
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15
Chold held 0 1n
Bdone done 0 V = (time > t_off + 100u) && (v(ib) < 0.3*v(held)) ? 1 : 0

.control
stop when v(done) > 0.5
tran 1u 60m 0 1u
let ibst = i(Vib)
let idd = -i(Vdd)
meas tran ib_idle avg ibst from=0.8m to=0.98m
meas tran idd_idle avg idd from=0.8m to=0.98m
meas tran idd_full avg idd from=2m to=3m
meas tran ib_end find ibst at=3m
meas tran ib_max max ibst from=1m to=3m
meas tran env_end find v(env) at=3m
let a90 = ib_idle + 0.9*(ib_end - ib_idle)
meas tran t90 when ibst=a90 rise=1 from=1m
let a37 = ib_idle + 0.3679*(ib_end - ib_idle)
meas tran t37 when ibst=a37 fall=1 from=3m
let attack_us = (t90 - 1m)*1e6
let tau_ms = (t37 - 3m)*1e3
let ibst_idle_na = abs(ib_idle)*1e9
let ibst_end_ua = ib_end*1e6
let clamp_ua = ib_max*1e6
let idd_idle_ua = idd_idle*1e6
let idd_full_ua = idd_full*1e6
echo "attack_us = $&attack_us"
echo "clamp_ua = $&clamp_ua"
echo "ibst_end_ua = $&ibst_end_ua"
echo "ibst_idle_na = $&ibst_idle_na"
echo "tau_ms = $&tau_ms"
echo "idd_idle_ua = $&idd_idle_ua"
echo "idd_full_ua = $&idd_full_ua"
echo "env_end_v = $&env_end"
.endc
.end
