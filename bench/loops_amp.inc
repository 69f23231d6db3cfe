* Loop gain of the sampling buffer and of the CBIA's three loops: current balancing in
* differential and in common mode, and the output common-mode loop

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

* One CBIA as the channel has it: its own bias block, the first stage's output resistance rs
* at its inputs and its two sampling buffers as the load. The bias block's third buffer
* current leaves at ibx.
* rs gives about 30 kOhm for the full-rate first stage and 110 kOhm for the low-power one.
.subckt lp_amp_copy ibx lpb vdda rs=20.2u
xbias ib_cbia ib_bp ib_bn ibx lpb vdda lp_amp_bias
vsa sa 0 0.25
vsb sb 0 0.25
xrsa sa ina 0 rhigh w=1u l={rs} b=0
xrsb sb inb 0 rhigh w=1u l={rs} b=0
xcsa ina 0 cap_cmim w=18u l=18u
xcsb inb 0 cap_cmim w=18u l=18u
xcb ina inb cbp cbn lpb ib_cbia vdda 0 cbia
xbp cbp bp bp ib_bp vdda 0 buffer
xbn cbn bn bn ib_bn vdda 0 buffer
xhp bp 0 cap_cmim w=31.5u l=31.5u
xhn bn 0 cap_cmim w=31.5u l=31.5u
.ends lp_amp_copy

* Each CBIA loop is measured from outside with two copies, since no node of it can take a
* series source. In the open copy one node of the loop is held at AC ground, which breaks it,
* and a unit current into the test node gives a voltage 1/Yo. That voltage is forced onto the
* same node of the closed copy through 1 F, where the current drawn is Yc/Yo = 1 + T with the
* loop gain T. The two admittances differ only in how the held node loads the test node, which
* is far below the test node's own capacitance at the crossover.

* Balancing loops: the test nodes are the shunt gates daa and dab, driven in phase (ph=0,
* common mode) or opposite (ph=180, differential), and the follower sources are held at R1's
* terminals of both modes (ta, tb, tal and tbl), which takes away the return path.
.subckt lp_amp_balance t ibo lpb vdda rs=20.2u ph=180
xc ibc lpb vdda lp_amp_copy rs={rs}
xlc ibc ibc vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xo ibo lpb vdda lp_amp_copy rs={rs}
cta xo.xcb.ta 0 1
ctb xo.xcb.tb 0 1
ctal xo.xcb.tal 0 1
ctbl xo.xcb.tbl 0 1
ioa 0 xo.xcb.daa dc 0 ac 1
iob 0 xo.xcb.dab dc 0 ac 1 {ph}
efa fa 0 xo.xcb.daa 0 1
efb fb 0 xo.xcb.dab 0 1
via fa ga 0
vib fb gb 0
cga ga xc.xcb.daa 1
cgb gb xc.xcb.dab 1
* both gates draw 1 + T
hi1 i1 0 via 1
vone one 0 dc 0 ac 1
et t 0 i1 one 1
.ends lp_amp_balance

* Output common-mode loop: the test node is cmg, the gate of the common-mode output sources,
* and the sensed tap vc is held.
.subckt lp_amp_outcm t ibo lpb vdda rs=20.2u
xc ibc lpb vdda lp_amp_copy rs={rs}
xlc ibc ibc vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xo ibo lpb vdda lp_amp_copy rs={rs}
cct xo.xcb.ct 0 1
io 0 xo.xcb.cmg dc 0 ac 1
ef f 0 xo.xcb.cmg 0 1
vi f g 0
cg g xc.xcb.cmg 1
hi1 i1 0 vi 1
vone one 0 dc 0 ac 1
et t 0 i1 one 1
.ends lp_amp_outcm

* buffer with its follower loop opened at inn, biased from the differential pair's open copy
* The 1 GH choke closes the loop at DC only, and the 1 F capacitor injects the test signal.
vlp_amp_in lp_amp_in 0 0.6
xlamp_buf lp_amp_in lp_amp_inn lp_amp_out lp_amp_ibbuf lp_amp_vdda 0 buffer
llp_amp_brk lp_amp_out lp_amp_inn 1g
clp_amp_inj lp_amp_inn lp_amp_src 1
vlp_amp_src lp_amp_src 0 dc 0 ac 1
xlamp_hold lp_amp_out 0 cap_cmim w=31.5u l=31.5u

xlamp_dm lp_amp_t lp_amp_ibbuf lp_amp_vdda lp_amp_vdda lp_amp_balance ph=180
xlamp_cm lp_amp_tcm lp_amp_ibcm lp_amp_vdda lp_amp_vdda lp_amp_balance ph=0
xlamp_oc lp_amp_toc lp_amp_iboc lp_amp_vdda lp_amp_vdda lp_amp_outcm
xlamp_lcm lp_amp_ibcm lp_amp_ibcm lp_amp_vdda lp_amp_vdda sg13_lv_pmos w=2u l=2u ng=1
xlamp_loc lp_amp_iboc lp_amp_iboc lp_amp_vdda lp_amp_vdda sg13_lv_pmos w=2u l=2u ng=1

* the same loops in low-power mode, with the low-power first stage's output resistance
vlp_lamp_in lp_lamp_in 0 0.6
xllamp_buf lp_lamp_in lp_lamp_inn lp_lamp_out lp_lamp_ibbuf lp_amp_vdda 0 buffer
llp_lamp_brk lp_lamp_out lp_lamp_inn 1g
clp_lamp_inj lp_lamp_inn lp_lamp_src 1
vlp_lamp_src lp_lamp_src 0 dc 0 ac 1
xllamp_hold lp_lamp_out 0 cap_cmim w=31.5u l=31.5u

xllamp_dm lp_lamp_t lp_lamp_ibbuf 0 lp_amp_vdda lp_amp_balance rs=80.8u ph=180
xllamp_cm lp_lamp_tcm lp_lamp_ibcm 0 lp_amp_vdda lp_amp_balance rs=80.8u ph=0
xllamp_oc lp_lamp_toc lp_lamp_iboc 0 lp_amp_vdda lp_amp_outcm rs=80.8u
xllamp_lcm lp_lamp_ibcm lp_lamp_ibcm lp_amp_vdda lp_amp_vdda sg13_lv_pmos w=2u l=2u ng=1
xllamp_loc lp_lamp_iboc lp_lamp_iboc lp_amp_vdda lp_amp_vdda sg13_lv_pmos w=2u l=2u ng=1
