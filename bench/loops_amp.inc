* Loop gain of the sampling buffer and of the CBIA balancing loop

vlp_amp_vdda lp_amp_vdda 0 {vdd}

* bias block, its unused outputs on diode loads
.subckt lp_amp_bias ib_cbia ib_buf0 ib_buf1 ib_buf2 lpb vdda
xbias ib_pix ib_cbia ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_fs ib_dac ib_cm lpb vdda 0 bias
xlpix ib_pix ib_pix vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlb3 ib_buf3 ib_buf3 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlfs ib_fs ib_fs vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xldac ib_dac ib_dac vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlcm ib_cm ib_cm vdda vdda sg13_lv_pmos w=2u l=2u ng=1
.ends lp_amp_bias

* Each mode has two bias blocks, one for each CBIA copy and its buffers; the first also feeds
* the follower loop.
xlamp_bias lp_amp_ibcb lp_amp_ibbp lp_amp_ibbn lp_amp_ibbuf lp_amp_vdda lp_amp_vdda lp_amp_bias
xlamp_biaso lp_amp_ibcbo lp_amp_ibbop lp_amp_ibbon lp_amp_ibbo2 lp_amp_vdda lp_amp_vdda lp_amp_bias
xlamp_lo2 lp_amp_ibbo2 lp_amp_ibbo2 lp_amp_vdda lp_amp_vdda sg13_lv_pmos w=2u l=2u ng=1

* buffer with its follower loop opened at inn
* The 1 GH choke closes the loop at DC only, and the 1 F capacitor injects the test signal.
vlp_amp_in lp_amp_in 0 0.6
xlamp_buf lp_amp_in lp_amp_inn lp_amp_out lp_amp_ibbuf lp_amp_vdda 0 buffer
llp_amp_brk lp_amp_out lp_amp_inn 1g
clp_amp_inj lp_amp_inn lp_amp_src 1
vlp_amp_src lp_amp_src 0 dc 0 ac 1
xlamp_hold lp_amp_out 0 cap_cmim w=31.5u l=31.5u

* CBIA balancing loop
* No node of this loop can take a series source, so it is measured from outside with two
* copies. In the second copy the follower nodes ta and tb are held at AC ground, which removes
* the return path, and a unit current into its shunt gates daa and dab gives a voltage
* 1/Yp. That voltage is forced onto the gates of the first copy through 1 F, where the current
* drawn is 1 + T with the loop gain T. The two gate admittances differ only in how the follower
* drain is loaded, which is far below the gate capacitance at the crossover.
vlp_amp_sa lp_amp_sa 0 0.25
vlp_amp_sb lp_amp_sb 0 0.25
xlamp_rsa lp_amp_sa lp_amp_ina 0 rhigh w=1u l=20.2u b=0
xlamp_rsb lp_amp_sb lp_amp_inb 0 rhigh w=1u l=20.2u b=0
xlamp_csa lp_amp_ina 0 cap_cmim w=18u l=18u
xlamp_csb lp_amp_inb 0 cap_cmim w=18u l=18u
xlamp_cb lp_amp_ina lp_amp_inb lp_amp_cbp lp_amp_cbn lp_amp_vdda lp_amp_ibcb lp_amp_vdda 0 cbia
xlamp_cbo lp_amp_ina lp_amp_inb lp_amp_obp lp_amp_obn lp_amp_vdda lp_amp_ibcbo lp_amp_vdda 0 cbia
clp_amp_gta xlamp_cbo.ta 0 1
clp_amp_gtb xlamp_cbo.tb 0 1

* sampling buffers as the load of both copies
xlamp_bp lp_amp_cbp lp_amp_bp lp_amp_bp lp_amp_ibbp lp_amp_vdda 0 buffer
xlamp_bn lp_amp_cbn lp_amp_bn lp_amp_bn lp_amp_ibbn lp_amp_vdda 0 buffer
xlamp_bop lp_amp_obp lp_amp_bop lp_amp_bop lp_amp_ibbop lp_amp_vdda 0 buffer
xlamp_bon lp_amp_obn lp_amp_bon lp_amp_bon lp_amp_ibbon lp_amp_vdda 0 buffer
xlamp_hp lp_amp_bp 0 cap_cmim w=31.5u l=31.5u
xlamp_hn lp_amp_bn 0 cap_cmim w=31.5u l=31.5u
xlamp_hop lp_amp_bop 0 cap_cmim w=31.5u l=31.5u
xlamp_hon lp_amp_bon 0 cap_cmim w=31.5u l=31.5u

* unit differential current into the open copy
ilp_amp_oa 0 xlamp_cbo.daa dc 0 ac 1
ilp_amp_ob 0 xlamp_cbo.dab dc 0 ac 1 180

* its gate voltages forced onto the closed copy, the currents read by 0 V sources
elp_amp_fa lp_amp_fa 0 xlamp_cbo.daa 0 1
elp_amp_fb lp_amp_fb 0 xlamp_cbo.dab 0 1
vlp_amp_ia lp_amp_fa lp_amp_ga 0
vlp_amp_ib lp_amp_fb lp_amp_gb 0
clp_amp_ga lp_amp_ga xlamp_cb.daa 1
clp_amp_gb lp_amp_gb xlamp_cb.dab 1

* T = i1 - 1, as a voltage
hlp_amp_i1 lp_amp_i1 0 vlp_amp_ia 1
vlp_amp_one lp_amp_one 0 dc 0 ac 1
elp_amp_t lp_amp_t 0 lp_amp_i1 lp_amp_one 1


* the same loops in low-power mode
xllamp_bias lp_lamp_ibcb lp_lamp_ibbp lp_lamp_ibbn lp_lamp_ibbuf 0 lp_amp_vdda lp_amp_bias
xllamp_biaso lp_lamp_ibcbo lp_lamp_ibbop lp_lamp_ibbon lp_lamp_ibbo2 0 lp_amp_vdda lp_amp_bias
xllamp_lo2 lp_lamp_ibbo2 lp_lamp_ibbo2 lp_amp_vdda lp_amp_vdda sg13_lv_pmos w=2u l=2u ng=1

vlp_lamp_in lp_lamp_in 0 0.6
xllamp_buf lp_lamp_in lp_lamp_inn lp_lamp_out lp_lamp_ibbuf lp_amp_vdda 0 buffer
llp_lamp_brk lp_lamp_out lp_lamp_inn 1g
clp_lamp_inj lp_lamp_inn lp_lamp_src 1
vlp_lamp_src lp_lamp_src 0 dc 0 ac 1
xllamp_hold lp_lamp_out 0 cap_cmim w=31.5u l=31.5u

vlp_lamp_sa lp_lamp_sa 0 0.25
vlp_lamp_sb lp_lamp_sb 0 0.25
* the low-power first stage loads the CBIA with 120 kOhm
xllamp_rsa lp_lamp_sa lp_lamp_ina 0 rhigh w=1u l=80.8u b=0
xllamp_rsb lp_lamp_sb lp_lamp_inb 0 rhigh w=1u l=80.8u b=0
xllamp_csa lp_lamp_ina 0 cap_cmim w=18u l=18u
xllamp_csb lp_lamp_inb 0 cap_cmim w=18u l=18u
xllamp_cb lp_lamp_ina lp_lamp_inb lp_lamp_cbp lp_lamp_cbn 0 lp_lamp_ibcb lp_amp_vdda 0 cbia
xllamp_cbo lp_lamp_ina lp_lamp_inb lp_lamp_obp lp_lamp_obn 0 lp_lamp_ibcbo lp_amp_vdda 0 cbia
* in low power the followers drive R1 at tal and tbl
clp_lamp_gta xllamp_cbo.tal 0 1
clp_lamp_gtb xllamp_cbo.tbl 0 1

xllamp_bp lp_lamp_cbp lp_lamp_bp lp_lamp_bp lp_lamp_ibbp lp_amp_vdda 0 buffer
xllamp_bn lp_lamp_cbn lp_lamp_bn lp_lamp_bn lp_lamp_ibbn lp_amp_vdda 0 buffer
xllamp_bop lp_lamp_obp lp_lamp_bop lp_lamp_bop lp_lamp_ibbop lp_amp_vdda 0 buffer
xllamp_bon lp_lamp_obn lp_lamp_bon lp_lamp_bon lp_lamp_ibbon lp_amp_vdda 0 buffer
xllamp_hp lp_lamp_bp 0 cap_cmim w=31.5u l=31.5u
xllamp_hn lp_lamp_bn 0 cap_cmim w=31.5u l=31.5u
xllamp_hop lp_lamp_bop 0 cap_cmim w=31.5u l=31.5u
xllamp_hon lp_lamp_bon 0 cap_cmim w=31.5u l=31.5u

ilp_lamp_oa 0 xllamp_cbo.daa dc 0 ac 1
ilp_lamp_ob 0 xllamp_cbo.dab dc 0 ac 1 180

elp_lamp_fa lp_lamp_fa 0 xllamp_cbo.daa 0 1
elp_lamp_fb lp_lamp_fb 0 xllamp_cbo.dab 0 1
vlp_lamp_ia lp_lamp_fa lp_lamp_ga 0
vlp_lamp_ib lp_lamp_fb lp_lamp_gb 0
clp_lamp_ga lp_lamp_ga xllamp_cb.daa 1
clp_lamp_gb lp_lamp_gb xllamp_cb.dab 1

hlp_lamp_i1 lp_lamp_i1 0 vlp_lamp_ia 1
vlp_lamp_one lp_lamp_one 0 dc 0 ac 1
elp_lamp_t lp_lamp_t 0 lp_lamp_i1 lp_lamp_one 1


