* reject: 1 MHz tone on electrode A alone, then common to both electrodes, site 0 held selected

.include ../spice/channel.spice
.include include/interface.inc
.include include/column.inc
.include include/logic.inc
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_sim.vvp"]
.include include/adc.inc

* Site 0 is held selected by stopping the clock 370 ns into its first slot, in a low phase of clk. The
* SC resistors then stop switching, which leaves the 1 MHz response untouched, because both cutoffs lie
* far below it. The DAC holds its reset code, midscale.
.param t_stop=470n
.param tone_a=1m tone_common=1m tone_freq=1meg
.param tone_a_on=0.5u tone_a_off=3.5u tone_common_on=3.5u
.csparam tone_freq={tone_freq}
.csparam tone_a_on={tone_a_on}
.csparam tone_common_on={tone_common_on}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
.include include/clock.inc
vlp lp 0 dc 0
vcal cal 0 dc 0

xch col_a col_b dum vref outp outn q lpb t0 t0b t1 t1b r0 r0b r1 r1b strobe
+ d0 d1 d2 d3 d4 dh vdda 0 channel

* A 10 ns step, a hundred points a period of the tone, moved the rejection by under 0.1 dB from a
* 5 ns step (typical, 1 MOhm, on an earlier channel that read 97.8 dB there).
.tran 1n {tone_common_on+3u} 0 10n
.save v(xch.cb_p) v(xch.cb_n) v(ea0) v(eb0) v(sel0)

.control
run

* site 0 still selected at the end
let at = tone_common_on + 2.9u
meas tran held_sel0 find v(sel0) at=$&at

* tone on electrode A alone, two whole periods after one of settling
let tone_from = tone_a_on + 1u
let tone_to = tone_a_on + 3u
let signal = v(xch.cb_p) - v(xch.cb_n)
.include measure/tone.ctl
let out_alone = tone_amp
let signal = v(ea0)
.include measure/tone.ctl
let gate_alone = tone_amp

* the same tone common to both electrodes
let tone_from = tone_common_on + 1u
let tone_to = tone_common_on + 3u
let signal = v(xch.cb_p) - v(xch.cb_n)
.include measure/tone.ctl
let out_common = tone_amp
let signal = v(ea0)
.include measure/tone.ctl
let gate_common = tone_amp

let gain_alone = out_alone/gate_alone
let gain_common = out_common/gate_common
let rejection_db = db(gain_alone/gain_common)
echo gain_alone_vv = $&gain_alone
echo gain_common_vv = $&gain_common
echo rejection_db = $&rejection_db

* CPU of this run, for the budget of the sign-off
rusage time
.endc

.end
