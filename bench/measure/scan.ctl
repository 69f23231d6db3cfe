* figures of a scan run: three trimmed frames from t_run, the clock stopped at t_stop in site 0's
* slot of the third frame, and final_wait of settling after it
* in: t_run, slot, t_stop, final_wait, step0, half_vddd, vdd, ready_rise (the rise of ready that starts the frames)

* logic reached the expected slot
meas tran ready_s when v(ready)=$&half_vddd rise=$&ready_rise
let ready_error_ns = (ready_s - t_run - slot)*1e9
echo ready_error_ns = $&ready_error_ns

* quiescent first-stage outputs, first trimmed slot of site 0
let from = t_run + 0.6*slot
let to = t_run + 0.9*slot
meas tran out_a_v avg v(xch.out_a) from=$&from to=$&to
meas tran out_b_v avg v(xch.out_b) from=$&from to=$&to
let out_a_mv = out_a_v*1e3
let out_b_mv = out_b_v*1e3
echo out_a_mv = $&out_a_mv
echo out_b_mv = $&out_b_mv

* held samples at the pins, read late in the slot after each site's own
let held = v(outp) - v(outn)
let from = t_run + 1.7*slot
let to = t_run + 1.8*slot
meas tran site0_before avg held from=$&from to=$&to
let from = t_run + 4.7*slot
let to = t_run + 4.8*slot
meas tran site0_after avg held from=$&from to=$&to
let from = t_run + 2.7*slot
let to = t_run + 2.8*slot
meas tran site1_before avg held from=$&from to=$&to
let from = t_run + 5.7*slot
let to = t_run + 5.8*slot
meas tran site1_after avg held from=$&from to=$&to
let gain_vv = (site0_after - site0_before)/step0
echo gain_vv = $&gain_vv
let xtalk_pct = 100*(site1_after - site1_before)/(site0_after - site0_before)
echo xtalk_pct = $&xtalk_pct

* Settling on the tracking capacitor of site 0's third-frame slot. Its final value is taken with the
* clock stopped, so the same site, input and trim code stay selected until fully settled.
let t_select = t_run + 6*slot
let from = t_select + 0.2*slot
let to = t_select + 0.4*slot
meas tran track_c0 avg v(t0) from=$&from to=$&to
if track_c0 > half_vddd
  let track = v(xch.xsample_p.c0) - v(xch.xsample_n.c0)
else
  let track = v(xch.xsample_p.c1) - v(xch.xsample_n.c1)
end
let final_from = t_stop + 0.9*final_wait
let final_to = t_stop + final_wait
.include settle.ctl
echo settle_ns = $&settle_ns
echo step_mv = $&step_mv

* analog power over the first two trimmed frames
let to = t_run + 6*slot
meas tran idda avg i(vdda) from=$&t_run to=$&to
let power_mw = -idda*vdd*1e3
echo power_mw = $&power_mw

* common-mode gate step of site 0 when it is pre-selected and when it is selected, one SC period apart
let gate_cm = (v(ea0) + v(eb0))/2
let at = t_run + 2*slot - 20n
meas tran cm_pre_before find gate_cm at=$&at
let at = t_run + 2*slot + 80n
meas tran cm_pre_after find gate_cm at=$&at
let at = t_run + 3*slot - 20n
meas tran cm_sel_before find gate_cm at=$&at
let at = t_run + 3*slot + 80n
meas tran cm_sel_after find gate_cm at=$&at
let kick_pre_mv = 1e3*(cm_pre_after - cm_pre_before)
let kick_sel_mv = 1e3*(cm_sel_after - cm_sel_before)
let kick_mv = abs(kick_pre_mv)
if abs(kick_sel_mv) > kick_mv
  let kick_mv = abs(kick_sel_mv)
end
echo kick_pre_mv = $&kick_pre_mv
echo kick_sel_mv = $&kick_sel_mv
echo kick_mv = $&kick_mv

* vref and the trim code of each site, read on the DAC lines in its first trimmed slot
let from = t_run
let to = t_run + slot
meas tran vref_v avg v(vref) from=$&from to=$&to
let vref_mv = vref_v*1e3
echo vref_mv = $&vref_mv
let code = (v(d0) gt half_vddd) + 2*(v(d1) gt half_vddd) + 4*(v(d2) gt half_vddd) + 8*(v(d3) gt half_vddd) + 16*(v(d4) gt half_vddd)
let at = t_run + 0.4*slot
meas tran code_site0 find code at=$&at
let at = t_run + 1.4*slot
meas tran code_site1 find code at=$&at
let at = t_run + 2.4*slot
meas tran code_site2 find code at=$&at
