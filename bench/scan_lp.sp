* scan_lp: calibration at full rate, lp raised after the first trimmed frame, recalibration in
* low-power mode, and a 2 mV step on site 0 electrode A, with two sites scanned

.include ../spice/channel.spice
.include include/interface.inc
.include include/column.inc
.include include/logic.inc
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_two.vvp"]
.include include/adc.inc

* The logic scans sites 0 and 1 and leaves site 2 with the idle ones, so a frame is two slots.
* Full-rate slots of 500 ns start at 100 ns: calibration takes slots 2 to 11 and the first trimmed frame
* slots 12 and 13 (t_full). lp rises inside that frame and takes effect at its end (t_switch), where the
* slots grow to 2 us. One dummy frame and five calibration frames follow, so the first trimmed
* low-power frame starts at t_run. The step lands in site 1's slot of the last calibration frame, after
* site 0's last decision, and the clock stops 1.07 us into site 0's first trimmed slot, in a low phase
* of clk. With the clock stopped the same site, code and capacitor stay selected while the step settles
* and is then taken back, so the gain comes from two settled values of one capacitor.
.param slot_full=500n
.param slot=2u
.param t_full=6.1u
.param t_lp=6.3u
.param t_switch=7.1u
.param t_run=31.1u
.param step0=2m step_time0={t_run-slot+100n}
.param t_stop={t_run+1.07u}
.param step_back0={t_stop+5u}

.csparam vdd={vdd}
.csparam half_vddd={0.5*vddd}
.csparam slot={slot}
.csparam slot_full={slot_full}
.csparam t_full={t_full}
.csparam t_switch={t_switch}
.csparam t_run={t_run}
.csparam t_stop={t_stop}
.csparam step0={step0}
.csparam step_back0={step_back0}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
.include include/clock.inc
vlp lp 0 dc 0 pwl(0 0 {t_lp} 0 {t_lp+200p} {vddd})
vcal cal 0 dc 0

xch col_a col_b dum vref outp outn q lpb t0 t0b t1 t1b r0 r0b r1 r1b strobe
+ d0 d1 d2 d3 d4 dh vdda 0 channel

.tran 1n {step_back0+5u} 0 5n
.save v(sel0) v(t0) v(lpb) i(vdda) v(xch.out_a) v(xch.out_b)
+ v(xch.xsample_p.c0) v(xch.xsample_p.c1) v(xch.xsample_n.c0) v(xch.xsample_n.c1)
+ v(vref) v(d0) v(d1) v(d2) v(d3) v(d4)

.control
run

* the mode switched where it should
let half_vdd = vdd/2
meas tran lpb_fall when v(lpb)=$&half_vdd fall=1
let switch_error_ns = (lpb_fall - t_switch)*1e9
echo switch_error_ns = $&switch_error_ns

* vref over the trimmed full-rate frame and over the last low-power calibration frame
let to = t_full + 2*slot_full
meas tran vref_full_v avg v(vref) from=$&t_full to=$&to
let from = t_run - 2*slot
meas tran vref_lp_v avg v(vref) from=$&from to=$&t_run
let vref_before_mv = vref_full_v*1e3
let vref_after_mv = vref_lp_v*1e3
echo vref_before_mv = $&vref_before_mv
echo vref_after_mv = $&vref_after_mv

* analog power over the last low-power calibration frame
meas tran idda avg i(vdda) from=$&from to=$&t_run
let power_mw = -idda*vdd*1e3
echo power_mw = $&power_mw

* trim codes on the DAC lines, every site at full rate and site 0 in low power
let code = (v(d0) gt half_vddd) + 2*(v(d1) gt half_vddd) + 4*(v(d2) gt half_vddd) + 8*(v(d3) gt half_vddd) + 16*(v(d4) gt half_vddd)
let at = t_full + 0.4*slot_full
meas tran code_full_site0 find code at=$&at
let at = t_full + 1.4*slot_full
meas tran code_full_site1 find code at=$&at
let at = t_run + 0.5u
meas tran code_lp_site0 find code at=$&at

* quiescent first-stage outputs with site 0 selected in low power, before the step reaches them
let from = t_run - 2*slot + 0.6*slot
let to = t_run - 2*slot + 0.9*slot
meas tran out_a_v avg v(xch.out_a) from=$&from to=$&to
meas tran out_b_v avg v(xch.out_b) from=$&from to=$&to
let out_a_mv = out_a_v*1e3
let out_b_mv = out_b_v*1e3
echo out_a_mv = $&out_a_mv
echo out_b_mv = $&out_b_mv

* settling of site 0's tracking capacitor from its select edge, and the gain from the settled values
* with the step and after it is taken back
let t_select = t_run
let at = t_run + 0.5u
meas tran track_c0 find v(t0) at=$&at
if track_c0 > half_vddd
  let track = v(xch.xsample_p.c0) - v(xch.xsample_n.c0)
else
  let track = v(xch.xsample_p.c1) - v(xch.xsample_n.c1)
end
let final_from = step_back0 - 0.5u
let final_to = step_back0
.include measure/settle.ctl
let from = step_back0 + 4.5u
let to = step_back0 + 5u
meas tran track_back avg track from=$&from to=$&to
let gain_vv = (track_final - track_back)/step0
echo settle_ns = $&settle_ns
echo step_mv = $&step_mv
echo gain_vv = $&gain_vv

* CPU of this run, for the budget of the sign-off
rusage time
.endc

.end
