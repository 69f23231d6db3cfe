* loop gains of the first stage: regulated column (path A) and common-mode loop
*
* No loop can be opened inside the block, so each loop gain comes from Blackman's relation
* Y_closed = Y_open (1 + T) at a node of the loop. A closed copy of the chain is driven by the
* 1 V test source through 1 F and its current is sensed; that current is injected into the same
* node of an open copy, so the open node reads Y_closed / Y_open = 1 + T. The open copy holds the
* controlled gate of each loop at AC ground: the cascode gate nga for the column loop, the bleed
* gate vbl for the common-mode loop. Holding nga stands in for zeroing the local amplifier's gm;
* against a three-copy return-ratio measurement at the gate of xmca it agreed to 0.1 degree at
* typical.
* The analysis must be .ac alone: with a .op in the same batch deck, ngspice evaluates .meas ac
* on the operating-point plot and prints nothing.

vlfs_vdda lp_fs_vdda 0 {vdd}
vlfs_vddd lp_fs_vddd 0 {vddd}
vlfs_src lp_fs_src 0 dc 0 ac 1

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

* closed copies, each driven by the 1 V test source through 1 F and its current sensed
xlfs_ca lp_fs_ca_cola lp_fs_ca_colb lp_fs_ca_dum lp_fs_ca_outa lp_fs_ca_outb lp_fs_vddd lp_fs_vdda lp_fs_vddd lp_fs_chain
vlfs_ca_sense lp_fs_src lp_fs_ca_drive 0
clfs_ca_col lp_fs_ca_drive lp_fs_ca_cola 1

xlfs_cd lp_fs_cd_cola lp_fs_cd_colb lp_fs_cd_dum lp_fs_cd_outa lp_fs_cd_outb lp_fs_vddd lp_fs_vdda lp_fs_vddd lp_fs_chain
vlfs_cd_sense lp_fs_src lp_fs_cd_drive 0
clfs_cd_vcs lp_fs_cd_drive xlfs_cd.xfs.vcs 1

* open copies: the gate of the path A cascode and the bleed gates are held at AC ground for the
* column loop, the bleed gates alone for the common-mode loop
* The common-mode loop is read at its sense node vcs, which a column injection in the same copy would
* reach; each loop has its own open copy.
xlfs_co lp_fs_co_cola lp_fs_co_colb lp_fs_co_dum lp_fs_co_outa lp_fs_co_outb lp_fs_vddd lp_fs_vdda lp_fs_vddd lp_fs_chain
clfs_co_ng xlfs_co.xfs.nga 0 1
clfs_co_vbl xlfs_co.xfs.vbl 0 1
flfs_co_col 0 lp_fs_co_cola vlfs_ca_sense 1

xlfs_cm lp_fs_cm_cola lp_fs_cm_colb lp_fs_cm_dum lp_fs_cm_outa lp_fs_cm_outb lp_fs_vddd lp_fs_vdda lp_fs_vddd lp_fs_chain
clfs_cm_vbl xlfs_cm.xfs.vbl 0 1
flfs_cm_vcs 0 xlfs_cm.xfs.vcs vlfs_cd_sense 1

* each open node now sits at Y_closed/Y_open = 1 + T
elfs_tcol lp_fs_tcol 0 lp_fs_co_cola lp_fs_src 1
elfs_tcm lp_fs_tcm 0 xlfs_cm.xfs.vcs lp_fs_src 1

* the same four chains in low-power mode
xlfs_lca lp_fs_lca_cola lp_fs_lca_colb lp_fs_lca_dum lp_fs_lca_outa lp_fs_lca_outb 0 lp_fs_vdda lp_fs_vddd lp_fs_chain
vlfs_lca_sense lp_fs_src lp_fs_lca_drive 0
clfs_lca_col lp_fs_lca_drive lp_fs_lca_cola 1

xlfs_lcd lp_fs_lcd_cola lp_fs_lcd_colb lp_fs_lcd_dum lp_fs_lcd_outa lp_fs_lcd_outb 0 lp_fs_vdda lp_fs_vddd lp_fs_chain
vlfs_lcd_sense lp_fs_src lp_fs_lcd_drive 0
clfs_lcd_vcs lp_fs_lcd_drive xlfs_lcd.xfs.vcs 1

xlfs_lco lp_fs_lco_cola lp_fs_lco_colb lp_fs_lco_dum lp_fs_lco_outa lp_fs_lco_outb 0 lp_fs_vdda lp_fs_vddd lp_fs_chain
clfs_lco_ng xlfs_lco.xfs.nga 0 1
clfs_lco_vbl xlfs_lco.xfs.vbl 0 1
flfs_lco_col 0 lp_fs_lco_cola vlfs_lca_sense 1

xlfs_lcm lp_fs_lcm_cola lp_fs_lcm_colb lp_fs_lcm_dum lp_fs_lcm_outa lp_fs_lcm_outb 0 lp_fs_vdda lp_fs_vddd lp_fs_chain
clfs_lcm_vbl xlfs_lcm.xfs.vbl 0 1
flfs_lcm_vcs 0 xlfs_lcm.xfs.vcs vlfs_lcd_sense 1

elfs_ltcol lp_fs_ltcol 0 lp_fs_lco_cola lp_fs_src 1
elfs_ltcm lp_fs_ltcm 0 xlfs_lcm.xfs.vcs lp_fs_src 1

* Four chains solve together; they start from the working state, since at slow_cold gmin and
* source stepping fail with more copies and ngspice's transient fallback cannot charge 1 F.
.nodeset v(xlfs_ca.xbias.vgm)=0.42 v(xlfs_ca.xbias.ngm)=0.55 v(xlfs_ca.xbias.vpt)=0.15 v(xlfs_ca.xbias.npt)=0.65 v(xlfs_ca.xbias.npx)=0.5 v(xlfs_ca.xbias.vcas)=0.4
.nodeset v(xlfs_ca.xfs.nga)=0.68 v(xlfs_ca.xfs.ngb)=0.68 v(xlfs_ca.xfs.ngd)=0.7 v(xlfs_ca.xfs.mina)=0.6 v(xlfs_ca.xfs.minb)=0.6 v(xlfs_ca.xfs.vbl)=0.35 v(xlfs_ca.vref)=0.34
.nodeset v(lp_fs_ca_cola)=0.4 v(lp_fs_ca_colb)=0.4 v(lp_fs_ca_dum)=0.4 v(lp_fs_ca_outa)=0.23 v(lp_fs_ca_outb)=0.23
.nodeset v(xlfs_cd.xbias.vgm)=0.42 v(xlfs_cd.xbias.ngm)=0.55 v(xlfs_cd.xbias.vpt)=0.15 v(xlfs_cd.xbias.npt)=0.65 v(xlfs_cd.xbias.npx)=0.5 v(xlfs_cd.xbias.vcas)=0.4
.nodeset v(xlfs_cd.xfs.nga)=0.68 v(xlfs_cd.xfs.ngb)=0.68 v(xlfs_cd.xfs.ngd)=0.7 v(xlfs_cd.xfs.mina)=0.6 v(xlfs_cd.xfs.minb)=0.6 v(xlfs_cd.xfs.vbl)=0.35 v(xlfs_cd.vref)=0.34
.nodeset v(lp_fs_cd_cola)=0.4 v(lp_fs_cd_colb)=0.4 v(lp_fs_cd_dum)=0.4 v(lp_fs_cd_outa)=0.23 v(lp_fs_cd_outb)=0.23
.nodeset v(xlfs_co.xbias.vgm)=0.42 v(xlfs_co.xbias.ngm)=0.55 v(xlfs_co.xbias.vpt)=0.15 v(xlfs_co.xbias.npt)=0.65 v(xlfs_co.xbias.npx)=0.5 v(xlfs_co.xbias.vcas)=0.4
.nodeset v(xlfs_co.xfs.nga)=0.68 v(xlfs_co.xfs.ngb)=0.68 v(xlfs_co.xfs.ngd)=0.7 v(xlfs_co.xfs.mina)=0.6 v(xlfs_co.xfs.minb)=0.6 v(xlfs_co.xfs.vbl)=0.35 v(xlfs_co.vref)=0.34
.nodeset v(lp_fs_co_cola)=0.4 v(lp_fs_co_colb)=0.4 v(lp_fs_co_dum)=0.4 v(lp_fs_co_outa)=0.23 v(lp_fs_co_outb)=0.23
.nodeset v(xlfs_lca.xbias.vgm)=0.42 v(xlfs_lca.xbias.ngm)=0.55 v(xlfs_lca.xbias.vpt)=0.15 v(xlfs_lca.xbias.npt)=0.65 v(xlfs_lca.xbias.npx)=0.5 v(xlfs_lca.xbias.vcas)=0.4
.nodeset v(xlfs_lca.xfs.nga)=0.68 v(xlfs_lca.xfs.ngb)=0.68 v(xlfs_lca.xfs.ngd)=0.7 v(xlfs_lca.xfs.mina)=0.6 v(xlfs_lca.xfs.minb)=0.6 v(xlfs_lca.xfs.vbl)=0.35 v(xlfs_lca.vref)=0.34
.nodeset v(lp_fs_lca_cola)=0.4 v(lp_fs_lca_colb)=0.4 v(lp_fs_lca_dum)=0.4 v(lp_fs_lca_outa)=0.23 v(lp_fs_lca_outb)=0.23
.nodeset v(xlfs_lcd.xbias.vgm)=0.42 v(xlfs_lcd.xbias.ngm)=0.55 v(xlfs_lcd.xbias.vpt)=0.15 v(xlfs_lcd.xbias.npt)=0.65 v(xlfs_lcd.xbias.npx)=0.5 v(xlfs_lcd.xbias.vcas)=0.4
.nodeset v(xlfs_lcd.xfs.nga)=0.68 v(xlfs_lcd.xfs.ngb)=0.68 v(xlfs_lcd.xfs.ngd)=0.7 v(xlfs_lcd.xfs.mina)=0.6 v(xlfs_lcd.xfs.minb)=0.6 v(xlfs_lcd.xfs.vbl)=0.35 v(xlfs_lcd.vref)=0.34
.nodeset v(lp_fs_lcd_cola)=0.4 v(lp_fs_lcd_colb)=0.4 v(lp_fs_lcd_dum)=0.4 v(lp_fs_lcd_outa)=0.23 v(lp_fs_lcd_outb)=0.23
.nodeset v(xlfs_lco.xbias.vgm)=0.42 v(xlfs_lco.xbias.ngm)=0.55 v(xlfs_lco.xbias.vpt)=0.15 v(xlfs_lco.xbias.npt)=0.65 v(xlfs_lco.xbias.npx)=0.5 v(xlfs_lco.xbias.vcas)=0.4
.nodeset v(xlfs_lco.xfs.nga)=0.68 v(xlfs_lco.xfs.ngb)=0.68 v(xlfs_lco.xfs.ngd)=0.7 v(xlfs_lco.xfs.mina)=0.6 v(xlfs_lco.xfs.minb)=0.6 v(xlfs_lco.xfs.vbl)=0.35 v(xlfs_lco.vref)=0.34
.nodeset v(lp_fs_lco_cola)=0.4 v(lp_fs_lco_colb)=0.4 v(lp_fs_lco_dum)=0.4 v(lp_fs_lco_outa)=0.23 v(lp_fs_lco_outb)=0.23

.nodeset v(xlfs_cm.xbias.vgm)=0.42 v(xlfs_cm.xbias.ngm)=0.55 v(xlfs_cm.xbias.vpt)=0.15 v(xlfs_cm.xbias.npt)=0.65 v(xlfs_cm.xbias.npx)=0.5 v(xlfs_cm.xbias.vcas)=0.4
.nodeset v(xlfs_cm.xfs.nga)=0.68 v(xlfs_cm.xfs.ngb)=0.68 v(xlfs_cm.xfs.ngd)=0.7 v(xlfs_cm.xfs.mina)=0.6 v(xlfs_cm.xfs.minb)=0.6 v(xlfs_cm.xfs.vbl)=0.35 v(xlfs_cm.vref)=0.34
.nodeset v(lp_fs_cm_cola)=0.4 v(lp_fs_cm_colb)=0.4 v(lp_fs_cm_dum)=0.4 v(lp_fs_cm_outa)=0.23 v(lp_fs_cm_outb)=0.23
.nodeset v(xlfs_lcm.xbias.vgm)=0.42 v(xlfs_lcm.xbias.ngm)=0.55 v(xlfs_lcm.xbias.vpt)=0.15 v(xlfs_lcm.xbias.npt)=0.65 v(xlfs_lcm.xbias.npx)=0.5 v(xlfs_lcm.xbias.vcas)=0.4
.nodeset v(xlfs_lcm.xfs.nga)=0.68 v(xlfs_lcm.xfs.ngb)=0.68 v(xlfs_lcm.xfs.ngd)=0.7 v(xlfs_lcm.xfs.mina)=0.6 v(xlfs_lcm.xfs.minb)=0.6 v(xlfs_lcm.xfs.vbl)=0.35 v(xlfs_lcm.vref)=0.34
.nodeset v(lp_fs_lcm_cola)=0.4 v(lp_fs_lcm_colb)=0.4 v(lp_fs_lcm_dum)=0.4 v(lp_fs_lcm_outa)=0.23 v(lp_fs_lcm_outb)=0.23

* ngspice saves no node for a .meas on vdb() or vp(), so the measured nodes are saved by name.
.save v(lp_fs_tcol) v(lp_fs_tcm) v(lp_fs_ltcol) v(lp_fs_ltcm)

* both loop gains are positive at low frequency
.meas ac lp_fs_col_ugf_hz when vdb(lp_fs_tcol)=0
.meas ac lp_fs_col_rad find vp(lp_fs_tcol) when vdb(lp_fs_tcol)=0
.meas ac pm_col_deg param='margin_deg(lp_fs_col_rad)'
.meas ac lp_fs_cm_ugf_hz when vdb(lp_fs_tcm)=0
.meas ac lp_fs_cm_rad find vp(lp_fs_tcm) when vdb(lp_fs_tcm)=0
.meas ac pm_cm_deg param='margin_deg(lp_fs_cm_rad)'
.meas ac lp_fs_col_lp_ugf_hz when vdb(lp_fs_ltcol)=0
.meas ac lp_fs_col_lp_rad find vp(lp_fs_ltcol) when vdb(lp_fs_ltcol)=0
.meas ac pm_col_lp_deg param='margin_deg(lp_fs_col_lp_rad)'
.meas ac lp_fs_cm_lp_ugf_hz when vdb(lp_fs_ltcm)=0
.meas ac lp_fs_cm_lp_rad find vp(lp_fs_ltcm) when vdb(lp_fs_ltcm)=0
.meas ac pm_cm_lp_deg param='margin_deg(lp_fs_cm_lp_rad)'
