* loops_first_stage: phase margin of every loop of the first stage, with the channel's column and output loads

.include ../spice/site.spice
.include ../spice/cbia.spice
.include ../spice/comparator.spice

* Skip gmin stepping, as the channel's loops deck does, and the plain Newton attempt, which spends
* its 100 iterations and fails on this chain in either mode: source stepping finds the point.
.options gminsteps=0 noopiter

* Bias currents
* The values are the bias block's sink currents at the operating point of the channel's front end
* (bias, pixref, a selected and a pre-selected site, first stage at code 16) at each corner, ib_dac
* scaled by 8.5/8 for the DAC reference's wider devices:
*
*   current        typical   slow_cold  slow_hot  fast_hot
*   ib_fs full     2.389u    1.284u     2.218u    5.391u
*   ib_fs lp       0.604u    0.326u     0.562u    1.358u
*   ib_dac full    512n      341n       504n      889n
*   ib_dac lp      129n      85.7n      126n      224n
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

* one first stage with its loads and bias sources, code 16 with dh low; lpb high for full rate
* The mode is read from lpb, so one chain serves both modes: each source takes its full-rate value
* while lpb is above half of vddd.
.subckt lfs_chain col_a col_b dum out_a out_b lpb vdda vddd
bfs ib_fs 0 i = v(vdda) / {vdd} * (v(lpb) > 0.5 * v(vddd)
+ ? (temper < 35 ? {fast ? 5.391e-6 : (slow ? 1.284e-6 : 2.389e-6)} : {fast ? 5.391e-6 : (slow ? 2.218e-6 : 2.389e-6)})
+ : (temper < 35 ? {fast ? 1.358e-6 : (slow ? 0.326e-6 : 0.604e-6)} : {fast ? 1.358e-6 : (slow ? 0.562e-6 : 0.604e-6)}))
bdac ib_dac 0 i = v(vdda) / {vdd} * (v(lpb) > 0.5 * v(vddd)
+ ? (temper < 35 ? {fast ? 889e-9 : (slow ? 341e-9 : 512e-9)} : {fast ? 889e-9 : (slow ? 504e-9 : 512e-9)})
+ : (temper < 35 ? {fast ? 224e-9 : (slow ? 85.7e-9 : 129e-9)} : {fast ? 224e-9 : (slow ? 126e-9 : 129e-9)}))
bcm ib_cm 0 i = v(vdda) / {vdd} * (temper < 35 ? {(fast ? 854e-9 : (slow ? 331e-9 : 494e-9))} : {(fast ? 854e-9 : (slow ? 488e-9 : 494e-9))})
bpix ib_pix 0 i = v(vdda) / {vdd} * (temper < 35 ? {(fast ? 5.335e-6 : (slow ? 1.337e-6 : 2.440e-6))} : {(fast ? 5.335e-6 : (slow ? 2.202e-6 : 2.440e-6))})
bcbia ib_cbia 0 i = v(vdda) / {vdd} * (v(lpb) > 0.5 * v(vddd)
+ ? (temper < 35 ? {fast ? 10.64e-6 : (slow ? 2.597e-6 : 4.792e-6)} : {fast ? 10.64e-6 : (slow ? 4.386e-6 : 4.792e-6)})
+ : (temper < 35 ? {fast ? 2.728e-6 : (slow ? 0.666e-6 : 1.227e-6)} : {fast ? 2.728e-6 : (slow ? 1.129e-6 : 1.227e-6)}))
xref vref ib_pix vdda lfs_vref
xcolumn col_a col_b dum lpb vref vdda vddd lfs_column
xfs col_a col_b dum out_a out_b 0 0 0 0 vddd 0 lpb ib_fs ib_dac ib_cm vdda 0 first_stage
xload out_a out_b lpb ib_cbia vdda lfs_load
.ends lfs_chain

* Loop gains by Blackman's relation, Y_closed = Y_open (1 + T) at a node of the loop, as in the
* channel's loops deck: the closed chain is driven from 1 V through 1 F at the node and its current is
* sensed; the open chain holds the loop's controlled gates at AC ground through 1 F (nga and the
* bleed gates vbl for column A, ngb and vbl for column B, ngd for the dummy-line clamp, vbl for the
* common mode, which is driven and read at its sense node vcs) and takes that current at the node,
* which then reads 1 + T.
* Rather than a closed and an open copy of the chain for every loop and mode (16 copies, each solving
* the same operating point), one chain is measured through S-parameter ports, which give the
* impedance matrix Z between the ports' nodes; the two copies' readings follow from it. With a
* driven node n, held gates h, zp the impedance of a port's 1 uF and dz = 1/(j w 1 F) - zp:
*   closed current   I = 1 / (Z_nn + dz)
*   open node        V = I (Z_nn - zp - Z_nh (Z_hh + dz)^-1 Z_hn)
* The ports reach their nodes through 1 uF, not 1 F: a 1 F capacitor's admittance, 6e9 S at 1 GHz,
* beside node conductances of microsiemens left the impedances up to 0.5 % off near the top of the
* sweep, where with 1 uF they agree with ngspice's ac analysis of the same chain within 3e-5; dz
* gives the readings the 1 F elements of the copies. The ports' 10 kOhm reference impedance drops out
* of Z.
* ngspice's S-to-Z conversion grows steeply with the number of ports: a frequency point takes under
* a millisecond at five ports, 40 ms at seven. So five ports serve four runs, the columns and then
* the common mode with the dummy line, in each mode; each run solves the chain's operating point
* anew, by source stepping as before.

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vlpb lpb 0 {vddd}
xc col_a col_b dum out_a out_b lpb vdda vddd lfs_chain

vp1 p1 0 dc 0 ac 1 portnum 1 z0 10k
vp2 p2 0 dc 0 ac 1 portnum 2 z0 10k
vp3 p3 0 dc 0 ac 1 portnum 3 z0 10k
vp4 p4 0 dc 0 ac 1 portnum 4 z0 10k
vp5 p5 0 dc 0 ac 1 portnum 5 z0 10k
* columns: col_a nga vbl col_b ngb on ports 1 to 5
cp1a p1 col_a 1u
cp2a p2 xc.xfs.nga 1u
cp3 p3 xc.xfs.vbl 1u
cp4b p4 col_b 1u
cp5b p5 xc.xfs.ngb 1u
* common mode and dummy line: vcs, out_a, vbl, dum, ngd; out_a is read by no loop, but an open port
* would leave the S-to-Z conversion singular
cp1o p1 xc.xfs.vcs 0
cp2o p2 out_a 0
cp4d p4 dum 0
cp5d p5 xc.xfs.ngd 0

* every crossover lies between 100 kHz and 100 MHz
.sp dec 20 1k 1g

.control
* the margin of a loop gain from its phase at the crossover
define margin_deg(rad) 180 + rad*180/pi - 360*(rad gt 0)
define vmin(a, b) (a + b - abs(a - b))/2

* sp1: full rate, columns
run
* sp2: full rate, common mode and dummy line
alter cp1a 0
alter cp2a 0
alter cp4b 0
alter cp5b 0
alter cp1o 1e-6
alter cp2o 1e-6
alter cp4d 1e-6
alter cp5d 1e-6
sp dec 20 1k 1g
* sp3: low power, common mode and dummy line
alter vlpb 0
sp dec 20 1k 1g
* sp4: low power, columns
alter cp1o 0
alter cp2o 0
alter cp4d 0
alter cp5d 0
alter cp1a 1e-6
alter cp2a 1e-6
alter cp4b 1e-6
alter cp5b 1e-6
sp dec 20 1k 1g

* Every loop gain is positive at low frequency. ngspice's measure has no sp type, but ac reads the
* same vectors.
setplot sp1
let zp = 1/j(2*pi*frequency*1e-6)
let dz = 1/j(2*pi*frequency) - zp
let h = (Z_2_2 + dz)*(Z_3_3 + dz) - Z_2_3*Z_3_2
let x = (Z_1_2*((Z_3_3 + dz)*Z_2_1 - Z_2_3*Z_3_1) + Z_1_3*((Z_2_2 + dz)*Z_3_1 - Z_3_2*Z_2_1))/h
let t_col_a = (Z_1_1 - zp - x)/(Z_1_1 + dz) - 1
let h = (Z_5_5 + dz)*(Z_3_3 + dz) - Z_5_3*Z_3_5
let x = (Z_4_5*((Z_3_3 + dz)*Z_5_4 - Z_5_3*Z_3_4) + Z_4_3*((Z_5_5 + dz)*Z_3_4 - Z_3_5*Z_5_4))/h
let t_col_b = (Z_4_4 - zp - x)/(Z_4_4 + dz) - 1
meas ac ugf_col_a_hz when vdb(t_col_a)=0
meas ac rad_col_a find vp(t_col_a) when vdb(t_col_a)=0
let pm_col_a_deg = margin_deg(rad_col_a)
print pm_col_a_deg
meas ac ugf_col_b_hz when vdb(t_col_b)=0
meas ac rad_col_b find vp(t_col_b) when vdb(t_col_b)=0
let pm_col_b_deg = margin_deg(rad_col_b)
print pm_col_b_deg
setplot sp2
let zp = 1/j(2*pi*frequency*1e-6)
let dz = 1/j(2*pi*frequency) - zp
let t_dum = (Z_4_4 - zp - Z_4_5*Z_5_4/(Z_5_5 + dz))/(Z_4_4 + dz) - 1
meas ac ugf_dum_hz when vdb(t_dum)=0
meas ac rad_dum find vp(t_dum) when vdb(t_dum)=0
let pm_dum_deg = margin_deg(rad_dum)
print pm_dum_deg
let t_cm = (Z_1_1 - zp - Z_1_3*Z_3_1/(Z_3_3 + dz))/(Z_1_1 + dz) - 1
meas ac ugf_cm_hz when vdb(t_cm)=0
meas ac rad_cm find vp(t_cm) when vdb(t_cm)=0
let pm_cm_deg = margin_deg(rad_cm)
print pm_cm_deg
setplot sp4
let zp = 1/j(2*pi*frequency*1e-6)
let dz = 1/j(2*pi*frequency) - zp
let h = (Z_2_2 + dz)*(Z_3_3 + dz) - Z_2_3*Z_3_2
let x = (Z_1_2*((Z_3_3 + dz)*Z_2_1 - Z_2_3*Z_3_1) + Z_1_3*((Z_2_2 + dz)*Z_3_1 - Z_3_2*Z_2_1))/h
let t_col_a_lp = (Z_1_1 - zp - x)/(Z_1_1 + dz) - 1
let h = (Z_5_5 + dz)*(Z_3_3 + dz) - Z_5_3*Z_3_5
let x = (Z_4_5*((Z_3_3 + dz)*Z_5_4 - Z_5_3*Z_3_4) + Z_4_3*((Z_5_5 + dz)*Z_3_4 - Z_3_5*Z_5_4))/h
let t_col_b_lp = (Z_4_4 - zp - x)/(Z_4_4 + dz) - 1
meas ac ugf_col_a_lp_hz when vdb(t_col_a_lp)=0
meas ac rad_col_a_lp find vp(t_col_a_lp) when vdb(t_col_a_lp)=0
let pm_col_a_lp_deg = margin_deg(rad_col_a_lp)
print pm_col_a_lp_deg
meas ac ugf_col_b_lp_hz when vdb(t_col_b_lp)=0
meas ac rad_col_b_lp find vp(t_col_b_lp) when vdb(t_col_b_lp)=0
let pm_col_b_lp_deg = margin_deg(rad_col_b_lp)
print pm_col_b_lp_deg
setplot sp3
let zp = 1/j(2*pi*frequency*1e-6)
let dz = 1/j(2*pi*frequency) - zp
let t_dum_lp = (Z_4_4 - zp - Z_4_5*Z_5_4/(Z_5_5 + dz))/(Z_4_4 + dz) - 1
meas ac ugf_dum_lp_hz when vdb(t_dum_lp)=0
meas ac rad_dum_lp find vp(t_dum_lp) when vdb(t_dum_lp)=0
let pm_dum_lp_deg = margin_deg(rad_dum_lp)
print pm_dum_lp_deg
let t_cm_lp = (Z_1_1 - zp - Z_1_3*Z_3_1/(Z_3_3 + dz))/(Z_1_1 + dz) - 1
meas ac ugf_cm_lp_hz when vdb(t_cm_lp)=0
meas ac rad_cm_lp find vp(t_cm_lp) when vdb(t_cm_lp)=0
let pm_cm_lp_deg = margin_deg(rad_cm_lp)
print pm_cm_lp_deg

let pm_full_deg = vmin(vmin(sp1.pm_col_a_deg, sp1.pm_col_b_deg), vmin(sp2.pm_dum_deg, sp2.pm_cm_deg))
let pm_lp_deg = vmin(vmin(sp4.pm_col_a_lp_deg, sp4.pm_col_b_lp_deg), vmin(sp3.pm_dum_lp_deg, sp3.pm_cm_lp_deg))
let pm_min_deg = vmin(pm_full_deg, pm_lp_deg)
print pm_full_deg
print pm_lp_deg
print pm_min_deg

* CPU of this run, for the budget of the sign-off
rusage time
.endc

.end
