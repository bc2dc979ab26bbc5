Diam idle supply current by block, 15 dB, no signal
.include circuits/diam_gm.spice
.param vsup={vdd}

* supply through 1 Ohm, then one ammeter a block
Vsupply vsupply 0 {vsup}
Rsupply vsupply vdd 1
Vgm vdd vdd_gm 0
Venv vdd vdd_env 0
Vcmfb vdd vdd_cmfb 0
Voa vdd vdd_oa 0
Vtmux vdd vdd_tmux 0

* bias current from its own supply, master diode as in diam_core
Vbias_supply bias_supply 0 3.3
Ibias bias_supply ibias 1u
Rbias_shunt bias_supply ibias 100meg
XMbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xgm vdd_gm 0 inp inn sum_p sum_n rep_p rep_n ibst ibias 0 0 0 0 vsel4 0 diam_gm
Xenv vdd_env 0 rep_p rep_n ibst env ibias 0 0 diam_env
Xcmfb vdd_cmfb 0 sum_p sum_n vcm ibias diam_cmfb
Xoa vdd_oa 0 sum_p sum_n outp outn vcm ibias diam_oa
Xtmux vdd_tmux 0 env atest 0 diam_tmux
Vsel4 vsel4 0 {vsup}

* microphone buffer quiet, modulator and tester loads
Rsource_p 0 src_p 1k
Rsource_n 0 src_n 1k
Ccouple_p src_p inp 100n
Ccouple_n src_n inn 100n
Vmod_ref mod_ref 0 {0.45 * vsup}
Cload_p outp 0 5p
Cload_n outn 0 5p
Rload_p outp mod_ref 65k
Rload_n outn mod_ref 65k
Ratest atest 0 1meg

* the intended operating point, as in the fixture
.nodeset v(outp)={0.45 * vsup} v(outn)={0.45 * vsup} v(sum_p)={0.45 * vsup} v(sum_n)={0.45 * vsup}
.nodeset v(inp)={0.3 * vsup} v(inn)={0.3 * vsup} v(xgm.vicm)={0.3 * vsup}
.ic v(sum_p)={0.45 * vsup} v(sum_n)={0.45 * vsup} v(env)=0

* Read at the end of a short transient, since a failed operating point would fall back silently.
.control
tran 1u 0.4m 0 1u
foreach block gm env cmfb oa tmux
  meas tran i_{$block} avg i(v{$block}) from=0.3m to=0.4m
  let ua = 1e6 * i_{$block}
  echo "idd_{$block}_ua = $&ua"
end
meas tran i_total avg i(vsupply) from=0.3m to=0.4m
let total = -1e6 * i_total
echo "idd_ua = $&total"
meas tran out_end find v(outp) at=0.4m
echo "outp_v = $&out_end"
.endc
.end
