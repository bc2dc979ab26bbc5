Diam model: diam_env with the test mux, test-mode clamp, static boost against level, bursts
* The replica currents are behavioural copies of the transconductor's: an eighth of M2's 3 uA
* idle plus four times the boost, 1% apart each way, cut at zero as the real drains are. Their
* signal is level times the full-scale peak, an eighth of 0.4 V over RF, taken from a ladder
* unit so that it follows the resistor corner. The static sweep holds the imbalance at DC; the
* bursts are 1 kHz tones that start and end at a peak.
.param mism=0.01 i_idle=0.375u tm_level=0 sine=0 burst_level=1 stop_below=1

Vdd vdd 0 {vdd}
Venv vdd vdd_env 0
Vtmux vdd vdd_tmux 0
Ibias 0 vbn 1u
XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vtmode tmode 0 {vdd * tm_level}
Vpre pre 0 0

* boost read at a fixed pin voltage, about where the transconductor's boost input sits
Vbs bsup 0 {vdd - 0.6}
Vib bsup ibst 0

* one ladder unit at 0.8 V; 0.0625/96 of its current is the full-scale replica peak
Vunit unit 0 0.8
Xunit unit 0 0 sky130_fd_pr__res_high_po w=4 l=2.4

* level: swept at DC, or a burst from 1 ms to 3 ms in the transients
Vlevel level 0 dc 0 pwl(0 0 1m 0 1.002m {burst_level} 3m {burst_level} 3.002m 0)
Bdrive drive 0 V = v(level) * (sine > 0.5 ? cos(2 * pi * 1k * time) : 1)
Vrep_p rep_p rep_sink_p 0
Vrep_n rep_n rep_sink_n 0
Bp rep_sink_p 0 I = max((1 + mism) * (i_idle + 0.5 * i(Vib)) - i(Vunit) * 0.0625 / 96 * v(drive), 0)
Bn rep_sink_n 0 I = max((1 - mism) * (i_idle + 0.5 * i(Vib)) + i(Vunit) * 0.0625 / 96 * v(drive), 0)

Xenv vdd_env 0 rep_p rep_n ibst env vbn tmode pre diam_env
Xtmux vdd_tmux 0 env atest tmode diam_tmux
Ratest atest 0 1meg
Catest atest 0 10p

* ends the decay run once the boost has fallen below stop_below, after the burst
Bdone done 0 V = (time > 3.2m) && (i(Vib) < stop_below) ? 1 : 0

.control
* test mode, no signal
alterparam tm_level = 1
reset
op
let runit = -0.8 / i(vunit)
let clamp = i(vib) * 1e6
let own = (i(venv) - i(vrep_p) - i(vrep_n)) * 1e6
let mux = i(vtmux) * 1e6
let stop_at = 0.2 * i(vib)
set stop_at = "$&stop_at"
echo "runit_ohm = $&runit"
echo "env_boost_tm_ua = $&clamp"
echo "env_own_tm_ua = $&own"
echo "tmux_idd_tm_ua = $&mux"

* static boost against level, normal mode
alterparam tm_level = 0
reset
dc vlevel 0 1 0.01
let boost = i(vib)
let own = i(venv) - i(vrep_p) - i(vrep_n)
let mux = i(vtmux)
set wr_singlescale
set wr_vecnames
wrdata env_static.txt boost own mux

* burst at a level inside the curve, to check the static sweep against a tone
alterparam sine = 1
alterparam burst_level = 0.25
reset
tran 1u 3m 0 1u
let boost = i(vib)
wrdata env_mid.txt boost

* full-scale burst, attack and decay, until the boost falls to a fifth of the clamp
alterparam burst_level = 1
alterparam stop_below = $stop_at
reset
stop when v(done) > 0.5
tran 1u 60m 0 2u
let boost = i(vib)
wrdata env_burst.txt boost
.endc
.end
