diam_env test mode and hold-node leakage

Vdd vdd 0 {vdd}
Ibias 0 vbn 1u
XMM vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtm tmode 0 pwl(0 0 300u 0 302u {vdd})
Vpre pre 0 pwl(0 {vdd} 200u {vdd} 202u 0)
Vbs bsup 0 {vdd-0.6}
Vib bsup ibst 0

* idle replicas, no signal
Ip rep_p 0 0.375u
In rep_n 0 0.375u
Xenv vdd 0 rep_p rep_n ibst env vbn tmode pre diam_env
Xmux vdd 0 env atest tmode diam_tmux
Rt atest 0 1meg
Ct atest 0 10p

* hold node forced for the leakage check, released for the transient
Venv envf 0 0.5
Renv envf env 1e15

.control
tran 1u 600u
let ibst = i(Vib)
let idd = -i(Vdd)
meas tran ib_normal avg ibst from=250u to=295u
meas tran ib_test avg ibst from=500u to=600u
meas tran idd_test avg idd from=500u to=600u
let ib_normal_na = abs(ib_normal)*1e9
let ib_test_ua = ib_test*1e6
let idd_test_ua = idd_test*1e6
echo "ib_normal_na = $&ib_normal_na"
echo "ib_test_ua = $&ib_test_ua"
echo "idd_test_ua = $&idd_test_ua"

* tmode low, no precharge, env held at 0.5 V: the source supplies decay plus leakage
alter Vtm dc = 0
alter Vpre dc = 0
alter Renv resistance = 1
op
let i_env = -i(Venv)
let i_decay = @m.xenv.xmk0.msky130_fd_pr__nfet_01v8[id]
let leak_pa = (i_env - i_decay)*1e12
let decay_pa = i_decay*1e12
let leak_ratio = abs(leak_pa)/decay_pa
echo "decay_pa = $&decay_pa"
echo "leak_pa = $&leak_pa"
echo "leak_ratio = $&leak_ratio"
.endc
.end
