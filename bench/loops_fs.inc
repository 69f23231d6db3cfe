* loop gains of the first stage: regulated column (path A) and common-mode loop
*
* No loop can be opened inside the block, so each loop gain comes from Blackman's relation
* Y_closed = Y_open (1 + T) at a node of the loop, with the loop's controlled gates held at AC
* ground in the open case: the cascode gate nga and the bleed gate vbl for the column loop, vbl for
* the common-mode loop, read at its sense node vcs. Holding nga stands in for zeroing the local
* amplifier's gm; against a three-copy return-ratio measurement at the gate of xmca it agreed to
* 0.1 degree at typical. One chain gives both readings through S-parameter ports, as in the drawn
* first stage's loops deck (the formulas are in loops.sp), in one sp run for each mode.

vlfs_vdda lp_fs_vdda 0 {vdd}
vlfs_vddd lp_fs_vddd 0 {vddd}
vlfs_lpb lp_fs_lpb 0 {vddd}

* gate reference: a diode replica of one site device on four times ib_pix
* It stands in for pixref, whose 1 MOhm gate filter kept three chains from an operating point
* at slow_cold. vref only sets the site current here.
.subckt lp_fs_vref vref ib vdda
xpd ib ib vdda vdda sg13_lv_pmos w=4u l=4u ng=1
xpm vref ib vdda vdda sg13_lv_pmos w=4u l=4u ng=1 m=4
xnr vref vref 0 0 sg13_lv_nmos w=4.24u l=3u ng=4 m=4
xcr vref 0 cap_cmim w=30u l=30u
.ends lp_fs_vref

* one channel front end: bias, gate reference, selected and pre-selected site, wires, first stage
* Code 16 with dh low; the SC switches hold both gates at vref (fast settle).
.subckt lp_fs_chain col_a col_b dum out_a out_b lpb vdda vddd
xbias ib_pix ib_cbia ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_fs ib_dac ib_cm lpb vdda 0 bias
xref vref ib_pix vdda lp_fs_vref
xlcb ib_cbia ib_cbia vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlb0 ib_buf0 ib_buf0 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlb1 ib_buf1 ib_buf1 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlb2 ib_buf2 ib_buf2 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlb3 ib_buf3 ib_buf3 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xsite ea eb col_a col_b dum vddd 0 lpb vddd 0 vddd 0 vref vdda 0 site
xpre pa pb dum dum dum 0 vddd lpb vddd 0 vddd 0 vref vdda 0 site
xwa col_a 0 cparasitic c=1.2p
xwb col_b 0 cparasitic c=1.2p
xwd dum 0 cparasitic c=1.2p
xfs col_a col_b dum out_a out_b 0 0 0 0 vddd 0 lpb ib_fs ib_dac ib_cm vdda 0 first_stage
.ends lp_fs_chain

* one chain, its mode set by vlfs_lpb; ports col_a, nga, vbl, vcs and out_a, the last read by no
* loop, since an open port would leave the S-to-Z conversion singular
xlfs lp_fs_cola lp_fs_colb lp_fs_dum lp_fs_outa lp_fs_outb lp_fs_lpb lp_fs_vdda lp_fs_vddd lp_fs_chain
vlfs_p1 lp_fs_p1 0 dc 0 ac 1 portnum 1 z0 10k
vlfs_p2 lp_fs_p2 0 dc 0 ac 1 portnum 2 z0 10k
vlfs_p3 lp_fs_p3 0 dc 0 ac 1 portnum 3 z0 10k
vlfs_p4 lp_fs_p4 0 dc 0 ac 1 portnum 4 z0 10k
vlfs_p5 lp_fs_p5 0 dc 0 ac 1 portnum 5 z0 10k
clfs_p1 lp_fs_p1 lp_fs_cola 1u
clfs_p2 lp_fs_p2 xlfs.xfs.nga 1u
clfs_p3 lp_fs_p3 xlfs.xfs.vbl 1u
clfs_p4 lp_fs_p4 xlfs.xfs.vcs 1u
clfs_p5 lp_fs_p5 lp_fs_outa 1u

* the chain starts from its working state, since at slow_cold gmin and source stepping fail
.nodeset v(xlfs.xbias.vgm)=0.42 v(xlfs.xbias.ngm)=0.55 v(xlfs.xbias.vpt)=0.15 v(xlfs.xbias.npt)=0.65 v(xlfs.xbias.npx)=0.5 v(xlfs.xbias.vcas)=0.4
.nodeset v(xlfs.xfs.nga)=0.68 v(xlfs.xfs.ngb)=0.68 v(xlfs.xfs.ngd)=0.7 v(xlfs.xfs.mina)=0.6 v(xlfs.xfs.minb)=0.6 v(xlfs.xfs.vbl)=0.35 v(xlfs.vref)=0.34
.nodeset v(lp_fs_cola)=0.4 v(lp_fs_colb)=0.4 v(lp_fs_dum)=0.4 v(lp_fs_outa)=0.23 v(lp_fs_outb)=0.23
