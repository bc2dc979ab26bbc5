diam_tmux follower: atest against env in test and normal mode

Vdd vdd 0 {vdd}
Venv env 0 0
Vtm tmode 0 {vdd}
Xmux vdd 0 env atest tmode diam_tmux
Rt atest 0 1meg
Ct atest 0 10p

.control
dc Venv 0 0.7 0.01
let slope = deriv(v(atest))
let offset = v(atest) - v(env)
meas dc slope_min min slope from=0 to=0.55
meas dc slope_max max slope from=0 to=0.55
meas dc offset_0 find offset at=0
meas dc offset_max max offset from=0 to=0.55
meas dc offset_min min offset from=0 to=0.55
meas dc atest_0 find v(atest) at=0
meas dc atest_fs find v(atest) at=0.55
let offset_0_mv = offset_0*1e3
let offset_span_mv = (offset_max - offset_min)*1e3
echo "slope_min = $&slope_min"
echo "slope_max = $&slope_max"
echo "offset_0_mv = $&offset_0_mv"
echo "offset_span_mv = $&offset_span_mv"
echo "atest_fs = $&atest_fs"

alter Vtm dc = 0
dc Venv 0 0.7 0.01
meas dc atest_hi max v(atest)
meas dc atest_lo min v(atest)
let atest_off_mv = max(abs(atest_hi), abs(atest_lo))*1e3
echo "atest_off_mv = $&atest_off_mv"
.endc
.end
