* loops: loop gain and phase margin of every feedback loop in the channel

.include loops_fs.inc
.include loops_amp.inc

.ac dec 20 1 10g

.meas ac pm_full_deg param='min(min(pm_col_deg, pm_cm_deg), min(pm_buf_deg, pm_cbia_deg))'
.meas ac pm_lp_deg param='min(min(pm_col_lp_deg, pm_cm_lp_deg), min(pm_buf_lp_deg, pm_cbia_lp_deg))'
.meas ac pm_min_deg param='min(pm_full_deg, pm_lp_deg)'

.end
