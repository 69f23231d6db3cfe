* margins of the sampling buffer and of the CBIA's loops in both modes, from the ac plot
* v(lp_amp_inn) is the 1 V source, so the buffer loop gain is -v(lp_amp_out), whose phase in
* degrees at the crossover is the margin. Each CBIA loop gain T is the voltage at its t node.
meas ac gbw_buf_hz when vdb(lp_amp_out)=0
meas ac lp_amp_buf_rad find vp(lp_amp_out) when vdb(lp_amp_out)=0
let gbw_buf_mhz = gbw_buf_hz/1e6
let pm_buf_deg = lp_amp_buf_rad*180/pi
meas ac lp_amp_cb_t0 find vdb(lp_amp_t) at=10k
meas ac lp_amp_cb_hz when vdb(lp_amp_t)=0
meas ac lp_amp_cb_rad find vp(lp_amp_t) when vdb(lp_amp_t)=0
meas ac lp_amp_cbcm_t0 find vdb(lp_amp_tcm) at=10k
meas ac lp_amp_cbcm_hz when vdb(lp_amp_tcm)=0
meas ac lp_amp_cbcm_rad find vp(lp_amp_tcm) when vdb(lp_amp_tcm)=0
meas ac lp_amp_oc_t0 find vdb(lp_amp_toc) at=10k
meas ac lp_amp_oc_hz when vdb(lp_amp_toc)=0
meas ac lp_amp_oc_rad find vp(lp_amp_toc) when vdb(lp_amp_toc)=0
let ugf_cbia_mhz = lp_amp_cb_hz/1e6
let pm_cbia_deg = margin_deg(lp_amp_cb_rad)
let ugf_cbia_cm_mhz = lp_amp_cbcm_hz/1e6
let pm_cbia_cm_deg = margin_deg(lp_amp_cbcm_rad)
let ugf_cbia_oc_mhz = lp_amp_oc_hz/1e6
let pm_cbia_oc_deg = margin_deg(lp_amp_oc_rad)
print gbw_buf_mhz pm_buf_deg ugf_cbia_mhz pm_cbia_deg ugf_cbia_cm_mhz pm_cbia_cm_deg ugf_cbia_oc_mhz pm_cbia_oc_deg

meas ac gbw_buf_lp_hz when vdb(lp_lamp_out)=0
meas ac lp_lamp_buf_rad find vp(lp_lamp_out) when vdb(lp_lamp_out)=0
let gbw_buf_lp_mhz = gbw_buf_lp_hz/1e6
let pm_buf_lp_deg = lp_lamp_buf_rad*180/pi
meas ac lp_lamp_cb_t0 find vdb(lp_lamp_t) at=10k
meas ac lp_lamp_cb_hz when vdb(lp_lamp_t)=0
meas ac lp_lamp_cb_rad find vp(lp_lamp_t) when vdb(lp_lamp_t)=0
meas ac lp_lamp_cbcm_t0 find vdb(lp_lamp_tcm) at=10k
meas ac lp_lamp_cbcm_hz when vdb(lp_lamp_tcm)=0
meas ac lp_lamp_cbcm_rad find vp(lp_lamp_tcm) when vdb(lp_lamp_tcm)=0
meas ac lp_lamp_oc_t0 find vdb(lp_lamp_toc) at=10k
meas ac lp_lamp_oc_hz when vdb(lp_lamp_toc)=0
meas ac lp_lamp_oc_rad find vp(lp_lamp_toc) when vdb(lp_lamp_toc)=0
let ugf_cbia_lp_mhz = lp_lamp_cb_hz/1e6
let pm_cbia_lp_deg = margin_deg(lp_lamp_cb_rad)
let ugf_cbia_cm_lp_mhz = lp_lamp_cbcm_hz/1e6
let pm_cbia_cm_lp_deg = margin_deg(lp_lamp_cbcm_rad)
let ugf_cbia_oc_lp_mhz = lp_lamp_oc_hz/1e6
let pm_cbia_oc_lp_deg = margin_deg(lp_lamp_oc_rad)
print gbw_buf_lp_mhz pm_buf_lp_deg ugf_cbia_lp_mhz pm_cbia_lp_deg ugf_cbia_cm_lp_mhz pm_cbia_cm_lp_deg ugf_cbia_oc_lp_mhz pm_cbia_oc_lp_deg

* the least of the CBIA's three margins in each mode
let pm_cbia_min_deg = vmin(vmin(pm_cbia_deg, pm_cbia_cm_deg), pm_cbia_oc_deg)
let pm_cbia_min_lp_deg = vmin(vmin(pm_cbia_lp_deg, pm_cbia_cm_lp_deg), pm_cbia_oc_lp_deg)
