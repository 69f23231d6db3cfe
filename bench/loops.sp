* loops: loop gain and phase margin of every feedback loop in the channel

.include include/margin.inc
.include loops_fs.inc
.include loops_amp.inc

* Skip gmin stepping: it fails on these copies at every corner and cost about 200 s before source
* stepping, which converges.
.options gminsteps=0

* every crossover lies between 100 kHz and 100 MHz
.ac dec 20 1k 1g

.meas ac pm_full_deg param='min(min(pm_col_deg, pm_cm_deg), min(pm_buf_deg, pm_cbia_deg))'
.meas ac pm_lp_deg param='min(min(pm_col_lp_deg, pm_cm_lp_deg), min(pm_buf_lp_deg, pm_cbia_lp_deg))'
.meas ac pm_min_deg param='min(pm_full_deg, pm_lp_deg)'

.end
