* loops: loop gain and phase margin of every feedback loop in the channel

.include loops_fs.inc
.include loops_amp.inc

* Skip gmin stepping: it fails on these copies at every corner and cost about 200 s before source
* stepping, which converges. The plain Newton attempt fails too.
.options gminsteps=0 noopiter

* every crossover lies between 100 kHz and 100 MHz
.ac dec 20 1k 1g

.control
* the margin of a loop gain with positive low-frequency gain, from its phase at the crossover
* ngspice gives vp() in radians within +-pi, so a loop already past -180 degrees there reads a
* positive phase; it is taken as the negative margin it is.
define margin_deg(rad) 180 + rad*180/pi - 360*(rad gt 0)
define vmin(a, b) (a + b - abs(a - b))/2

* ac1: the buffer and the CBIA copies; sp1 and sp2: the first stage in each mode
run
sp dec 20 1k 1g
alter vlfs_lpb 0
sp dec 20 1k 1g

* buffers and CBIA, both modes
setplot ac1
.include measure/loops_amp.ctl

* First stage. The S-parameter ports give the impedance matrix Z between col_a (1), nga (2), vbl (3)
* and vcs (4). With zp the impedance of a port's 1 uF and dz = 1/(j w 1 F) - zp, the closed chain
* driven at node n through 1 F draws I = 1/(Z_nn + dz), and with the gates h held through 1 F the
* node reads I (Z_nn - zp - Z_nh (Z_hh + dz)^-1 Z_hn) = 1 + T.
setplot sp1
.include measure/loops_fs.ctl
meas ac lp_fs_col_ugf_hz when vdb(t_col)=0
meas ac lp_fs_col_rad find vp(t_col) when vdb(t_col)=0
let pm_col_deg = margin_deg(lp_fs_col_rad)
meas ac lp_fs_cm_ugf_hz when vdb(t_cm)=0
meas ac lp_fs_cm_rad find vp(t_cm) when vdb(t_cm)=0
let pm_cm_deg = margin_deg(lp_fs_cm_rad)
print pm_col_deg pm_cm_deg
setplot sp2
.include measure/loops_fs.ctl
meas ac lp_fs_col_lp_ugf_hz when vdb(t_col)=0
meas ac lp_fs_col_lp_rad find vp(t_col) when vdb(t_col)=0
let pm_col_lp_deg = margin_deg(lp_fs_col_lp_rad)
meas ac lp_fs_cm_lp_ugf_hz when vdb(t_cm)=0
meas ac lp_fs_cm_lp_rad find vp(t_cm) when vdb(t_cm)=0
let pm_cm_lp_deg = margin_deg(lp_fs_cm_lp_rad)
print pm_col_lp_deg pm_cm_lp_deg

let pm_full_deg = vmin(vmin(sp1.pm_col_deg, sp1.pm_cm_deg), vmin(ac1.pm_buf_deg, ac1.pm_cbia_min_deg))
let pm_lp_deg = vmin(vmin(sp2.pm_col_lp_deg, sp2.pm_cm_lp_deg), vmin(ac1.pm_buf_lp_deg, ac1.pm_cbia_min_lp_deg))
let pm_min_deg = vmin(pm_full_deg, pm_lp_deg)
print pm_full_deg pm_lp_deg pm_min_deg

* CPU of this run, for the budget of the sign-off
rusage time
.endc

.end
