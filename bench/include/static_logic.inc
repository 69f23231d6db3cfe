* static logic in the middle of site 0's slot: site 0 selected, site 1 pre-selected, full rate,
* code 16 with dh low
* phi1 is held closed, so each SC capacitor rests on its gate rather than floating between two open switches.
vhigh high 0 {vddd}
xd_sel0 sel0 high vddd 0 sg13g2_buf_2
xd_sel1 sel1 0 vddd 0 sg13g2_buf_2
xd_sel2 sel2 0 vddd 0 sg13g2_buf_2
xd_pre0 pre0 0 vddd 0 sg13g2_buf_2
xd_pre1 pre1 high vddd 0 sg13g2_buf_2
xd_pre2 pre2 0 vddd 0 sg13g2_buf_2
xd_lpb lpb high vddd 0 sg13g2_buf_16
xd_phi1 phi1_0 high vddd 0 sg13g2_buf_16
xd_phi1b phi1b_0 0 vddd 0 sg13g2_buf_16
xd_phi2 phi2_0 0 vddd 0 sg13g2_buf_16
xd_phi2b phi2b_0 high vddd 0 sg13g2_buf_16
xd_strobe strobe 0 vddd 0 sg13g2_buf_2
xd_d4 d4 high vddd 0 sg13g2_buf_2
xd_d3 d3 0 vddd 0 sg13g2_buf_2
xd_d2 d2 0 vddd 0 sg13g2_buf_2
xd_d1 d1 0 vddd 0 sg13g2_buf_2
xd_d0 d0 0 vddd 0 sg13g2_buf_2
xd_dh dh 0 vddd 0 sg13g2_buf_2
