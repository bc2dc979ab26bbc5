* Diam test fixture: microphone buffer, modulator load, supply and bias
* Each deck sets vsup, vsup_start, vsup_ac and ftone, and drives the node tone_amp (differential
* peak volts of the transient tone) with its own source.

* Default supply ramp. A deck that needs another sets vsup_ramp after including this file,
* because the last .param of a name wins.
.param vsup_ramp=20u

* supply through 1 Ohm, ramped from vsup_start over vsup_ramp
Vsupply vsupply 0 dc {vsup} ac {vsup_ac} pwl(0 {vsup_start} {vsup_ramp} {vsup})
Rsupply vsupply vdd 1

* bias current from its own supply
Vbias_supply bias_supply 0 dc 3.3
Ibias bias_supply ibias dc 1u
Rbias_shunt bias_supply ibias 100meg
Cbias_shunt bias_supply ibias 1p

* microphone buffer: 1 kOhm a side, AC-coupled, ac source for .ac and .noise, tone for transients
Vsig sig_ac 0 dc 0 ac 0.5
Btone sig_p sig_ac v = v(tone_amp) / 2 * sin(2 * pi * {ftone} * time)
Esig sig_n 0 sig_p 0 -1
Rsource_p sig_p src_p 1k
Rsource_n sig_n src_n 1k
Ccouple_p src_p inp 100n
Ccouple_n src_n inn 100n

* modulator load, with ammeters
Vmod_ref mod_ref 0 {0.45 * vsup}
Vload_p outp load_p 0
Vload_n outn load_n 0
Cload_p load_p 0 5p
Cload_n load_n 0 5p
Rload_p load_p mod_ref 65k
Rload_n load_n mod_ref 65k

Xcore vdd 0 inp inn outp outn ibias atest sel0 sel1 sel2 sel3 sel4 tmode pre diam_core

* Starting state. The chain has a second DC solution, with the summing nodes and vicm near vss,
* and ngspice finds it from its default guess: in the .op of some settings, and at the start of
* every transient, where the logic's outputs are still low, so no tap switch is closed. The
* small-signal benches get a starting guess at the intended levels; the transients start with
* the summing nodes at vcm and the hold node empty, as after reset. Whether the chain powers up
* into the second solution is power_up's question; that bench starts its supply at 0 V, where
* these levels are 0 V too. low_state starts the chain in the low state with .ic lines of
* its own after this file; the last .ic of a node wins.
.nodeset v(outp)={0.45 * vsup_start} v(outn)={0.45 * vsup_start}
.nodeset v(inp)={0.3 * vsup_start} v(inn)={0.3 * vsup_start} v(xcore.xgm.vicm)={0.3 * vsup_start}
.nodeset v(xcore.sum_p)={0.45 * vsup_start} v(xcore.sum_n)={0.45 * vsup_start}
.ic v(xcore.sum_p)={0.45 * vsup_start} v(xcore.sum_n)={0.45 * vsup_start} v(xcore.env)=0

* tester load on atest
Ratest atest 0 1meg
Catest atest 0 10p
