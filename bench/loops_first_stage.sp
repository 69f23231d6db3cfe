* loops_first_stage: phase margin of every loop of the first stage, with the channel's column and output loads

.include include/margin.inc
.include ../spice/site.spice
.include ../spice/cbia.spice
.include ../spice/comparator.spice

* Skip gmin stepping, as the channel's loops deck does: source stepping converges on these copies.
.options gminsteps=0

* every crossover lies between 100 kHz and 100 MHz
.ac dec 20 1k 1g

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsrc src 0 dc 0 ac 1

* Bias currents
* The values are the bias block's sink currents at the operating point of the channel's front end
* (bias, pixref, a selected and a pre-selected site, first stage at code 16) at each corner:
*
*   current        typical   slow_cold  slow_hot  fast_hot
*   ib_fs full     2.389u    1.284u     2.218u    5.391u
*   ib_fs lp       0.604u    0.326u     0.562u    1.358u
*   ib_dac full    482n      321n       474n      837n
*   ib_dac lp      121n      80.7n      119n      211n
*   ib_cm          494n      331n       488n      854n
*   ib_pix         2.440u    1.337u     2.202u    5.335u
*   ib_cbia full   4.792u    2.597u     4.386u    10.64u
*   ib_cbia lp     1.227u    0.666u     1.129u    2.728u
*
* The corners differ in vdd but for the two slow ones, which differ in temperature, so each
* source picks its value from vdd and then from temper. Each value is scaled by vdda over vdd,
* because ngspice's source stepping leaves behavioural sources at full value and a full sink on a
* node at zero supply stopped the operating point.
.param fast={vdd > 1.3} slow={vdd < 1.15}
.param seal_noisy=0 rseal=1e6

* gate reference: a diode replica of one site device on four times ib_pix, as in the channel's
* loops deck
.subckt lfs_vref vref ib vdda
xpd ib ib vdda vdda sg13_lv_pmos w=4u l=4u ng=1
xpm vref ib vdda vdda sg13_lv_pmos w=4u l=4u ng=1 m=4
xnr vref vref 0 0 sg13_lv_nmos w=4.24u l=3u ng=4 m=4
xcr vref 0 cap_cmim w=30u l=30u
.ends lfs_vref

* half column with site 0 selected and site 1 pre-selected; both SC switches of every site are
* closed, so the gates sit at vref (fast settle)
.subckt lfs_column col_a col_b dum lpb vref vdda vddd
vsel0 sel0 0 {vddd}
vpre0 pre0 0 0
vsel1 sel1 0 0
vpre1 pre1 0 {vddd}
vsel2 sel2 0 0
vpre2 pre2 0 0
vphi1 phi1_0 0 {vddd}
vphi1b phi1b_0 0 0
vphi2 phi2_0 0 {vddd}
vphi2b phi2b_0 0 0
ce_a0 ea0 cleft0 106p
ce_b0 eb0 cleft0 106p
rseal0 cleft0 0 {rseal}
ce_a1 ea1 cleft1 106p
ce_b1 eb1 cleft1 106p
rseal1 cleft1 0 {rseal}
ce_a2 ea2 cleft2 106p
ce_b2 eb2 cleft2 106p
rseal2 cleft2 0 {rseal}
.include include/column.inc
.ends lfs_column

* what the outputs drive in the channel: the CBIA, the comparator and the wires
.subckt lfs_load out_a out_b lpb ib_cbia vdda
xcbia out_a out_b cb_p cb_n lpb ib_cbia vdda 0 cbia
xcomparator out_a out_b 0 q vdda 0 comparator
xw_out_a out_a 0 cparasitic c=20f
xw_out_b out_b 0 cparasitic c=20f
xw_cb_p cb_p 0 cparasitic c=15f
xw_cb_n cb_n 0 cparasitic c=15f
.ends lfs_load

* one first stage with its loads and bias sources, code 16 with dh low; full = 1 at full rate
.subckt lfs_chain col_a col_b dum out_a out_b lpb vdda vddd full=1
bfs ib_fs 0 i = v(vdda) / {vdd} * (temper < 35 ? {full ? (fast ? 5.391e-6 : (slow ? 1.284e-6 : 2.389e-6)) : (fast ? 1.358e-6 : (slow ? 0.326e-6 : 0.604e-6))}
+ : {full ? (fast ? 5.391e-6 : (slow ? 2.218e-6 : 2.389e-6)) : (fast ? 1.358e-6 : (slow ? 0.562e-6 : 0.604e-6))})
bdac ib_dac 0 i = v(vdda) / {vdd} * (temper < 35 ? {full ? (fast ? 837e-9 : (slow ? 321e-9 : 482e-9)) : (fast ? 211e-9 : (slow ? 80.7e-9 : 121e-9))}
+ : {full ? (fast ? 837e-9 : (slow ? 474e-9 : 482e-9)) : (fast ? 211e-9 : (slow ? 119e-9 : 121e-9))})
bcm ib_cm 0 i = v(vdda) / {vdd} * (temper < 35 ? {(fast ? 854e-9 : (slow ? 331e-9 : 494e-9))} : {(fast ? 854e-9 : (slow ? 488e-9 : 494e-9))})
bpix ib_pix 0 i = v(vdda) / {vdd} * (temper < 35 ? {(fast ? 5.335e-6 : (slow ? 1.337e-6 : 2.440e-6))} : {(fast ? 5.335e-6 : (slow ? 2.202e-6 : 2.440e-6))})
bcbia ib_cbia 0 i = v(vdda) / {vdd} * (temper < 35 ? {full ? (fast ? 10.64e-6 : (slow ? 2.597e-6 : 4.792e-6)) : (fast ? 2.728e-6 : (slow ? 0.666e-6 : 1.227e-6))}
+ : {full ? (fast ? 10.64e-6 : (slow ? 4.386e-6 : 4.792e-6)) : (fast ? 2.728e-6 : (slow ? 1.129e-6 : 1.227e-6))})
xref vref ib_pix vdda lfs_vref
xcolumn col_a col_b dum lpb vref vdda vddd lfs_column
xfs col_a col_b dum out_a out_b 0 0 0 0 vddd 0 lpb ib_fs ib_dac ib_cm vdda 0 first_stage
xload out_a out_b lpb ib_cbia vdda lfs_load
.ends lfs_chain

* Loop gains by Blackman's relation, as in the channel's loops deck: a closed copy is driven from
* src through 1 F at a node of the loop and its current is sensed, and that current is injected
* into the same node of an open copy, whose controlled gate is held at AC ground, so the open node
* reads 1 + T. The column loops hold the bleed gates too, and the dummy-line clamp holds ngd.
* Each loop has its own pair of copies, in each mode.
.subckt lfs_loops t_col_a t_col_b t_dum t_cm src lpb vdda vddd full=1
* path A column
xca ca_col_a ca_col_b ca_dum ca_out_a ca_out_b lpb vdda vddd lfs_chain full={full}
vca_sense src ca_drive 0
cca ca_drive ca_col_a 1
xoa oa_col_a oa_col_b oa_dum oa_out_a oa_out_b lpb vdda vddd lfs_chain full={full}
coa_ng xoa.xfs.nga 0 1
coa_vbl xoa.xfs.vbl 0 1
foa 0 oa_col_a vca_sense 1
eta t_col_a 0 oa_col_a src 1
* path B column
xcb cb_col_a cb_col_b cb_dum cb_out_a cb_out_b lpb vdda vddd lfs_chain full={full}
vcb_sense src cb_drive 0
ccb cb_drive cb_col_b 1
xob ob_col_a ob_col_b ob_dum ob_out_a ob_out_b lpb vdda vddd lfs_chain full={full}
cob_ng xob.xfs.ngb 0 1
cob_vbl xob.xfs.vbl 0 1
fob 0 ob_col_b vcb_sense 1
etb t_col_b 0 ob_col_b src 1
* dummy line
xcd cd_col_a cd_col_b cd_dum cd_out_a cd_out_b lpb vdda vddd lfs_chain full={full}
vcd_sense src cd_drive 0
ccd cd_drive cd_dum 1
xod od_col_a od_col_b od_dum od_out_a od_out_b lpb vdda vddd lfs_chain full={full}
cod_ng xod.xfs.ngd 0 1
fod 0 od_dum vcd_sense 1
etd t_dum 0 od_dum src 1
* common mode, at its sense node
xcc cc_col_a cc_col_b cc_dum cc_out_a cc_out_b lpb vdda vddd lfs_chain full={full}
vcc_sense src cc_drive 0
ccc cc_drive xcc.xfs.vcs 1
xoc oc_col_a oc_col_b oc_dum oc_out_a oc_out_b lpb vdda vddd lfs_chain full={full}
coc_vbl xoc.xfs.vbl 0 1
foc 0 xoc.xfs.vcs vcc_sense 1
etc t_cm 0 xoc.xfs.vcs src 1
.ends lfs_loops

xfull t_col_a t_col_b t_dum t_cm src vddd vdda vddd lfs_loops full=1
xlow t_col_a_lp t_col_b_lp t_dum_lp t_cm_lp src 0 vdda vddd lfs_loops full=0

* ngspice saves no node for a .meas on vdb() or vp(), so the measured nodes are saved by name.
.save v(t_col_a) v(t_col_b) v(t_dum) v(t_cm) v(t_col_a_lp) v(t_col_b_lp) v(t_dum_lp) v(t_cm_lp)

* every loop gain is positive at low frequency
.meas ac ugf_col_a_hz when vdb(t_col_a)=0
.meas ac rad_col_a find vp(t_col_a) when vdb(t_col_a)=0
.meas ac pm_col_a_deg param='margin_deg(rad_col_a)'
.meas ac ugf_col_b_hz when vdb(t_col_b)=0
.meas ac rad_col_b find vp(t_col_b) when vdb(t_col_b)=0
.meas ac pm_col_b_deg param='margin_deg(rad_col_b)'
.meas ac ugf_dum_hz when vdb(t_dum)=0
.meas ac rad_dum find vp(t_dum) when vdb(t_dum)=0
.meas ac pm_dum_deg param='margin_deg(rad_dum)'
.meas ac ugf_cm_hz when vdb(t_cm)=0
.meas ac rad_cm find vp(t_cm) when vdb(t_cm)=0
.meas ac pm_cm_deg param='margin_deg(rad_cm)'
.meas ac ugf_col_a_lp_hz when vdb(t_col_a_lp)=0
.meas ac rad_col_a_lp find vp(t_col_a_lp) when vdb(t_col_a_lp)=0
.meas ac pm_col_a_lp_deg param='margin_deg(rad_col_a_lp)'
.meas ac ugf_col_b_lp_hz when vdb(t_col_b_lp)=0
.meas ac rad_col_b_lp find vp(t_col_b_lp) when vdb(t_col_b_lp)=0
.meas ac pm_col_b_lp_deg param='margin_deg(rad_col_b_lp)'
.meas ac ugf_dum_lp_hz when vdb(t_dum_lp)=0
.meas ac rad_dum_lp find vp(t_dum_lp) when vdb(t_dum_lp)=0
.meas ac pm_dum_lp_deg param='margin_deg(rad_dum_lp)'
.meas ac ugf_cm_lp_hz when vdb(t_cm_lp)=0
.meas ac rad_cm_lp find vp(t_cm_lp) when vdb(t_cm_lp)=0
.meas ac pm_cm_lp_deg param='margin_deg(rad_cm_lp)'

.meas ac pm_full_deg param='min(min(pm_col_a_deg, pm_col_b_deg), min(pm_dum_deg, pm_cm_deg))'
.meas ac pm_lp_deg param='min(min(pm_col_a_lp_deg, pm_col_b_lp_deg), min(pm_dum_lp_deg, pm_cm_lp_deg))'
.meas ac pm_min_deg param='min(pm_full_deg, pm_lp_deg)'

.end
