* 1% settling time of the vector track after t_select, against its mean from final_from to final_to
* out: settle_ns, step_mv
meas tran track_start find track at=$&t_select
meas tran track_final avg track from=$&final_from to=$&final_to
let band = 0.01*abs(track_final - track_start)
let outside = (abs(track - track_final) gt band)*(time ge t_select)*(time lt final_from)
let last_out = vecmax(outside*time)
if last_out < t_select
  let last_out = t_select
end
let settle_ns = (last_out - t_select)*1e9
let step_mv = 1e3*(track_final - track_start)
