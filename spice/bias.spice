* Limscan bias: constant-gm core, PTAT reference and mode-switched sinks

.subckt bias ib_pix ib_cbia ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_fs ib_dac ib_cm lpb vdda vss

* constant-gm core
* xn1 runs 2.5 uA at W/L 1.06/3, so gm of every device at that density
* tracks 1/R of the rhigh below.
xn1 vgm vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xn2 ngm vgm nsr vss sg13_lv_nmos w=1.06u l=3u ng=1 m=4
xrc nsr vss vss rhigh w=1u l=30u b=0
* 2.5 uA with 0.3 V of V_SD left at slow_cold
xp3 ngm ngm vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xp4 vgm ngm vdda vdda sg13_lv_pmos w=2u l=2u ng=1

* PTAT reference
* Deep weak inversion keeps dVgs = n kT/q ln 8 proportional to temperature at slow_cold. The
* resistor is one segment of the first stage's load, so I x Rout is a PTAT voltage.
xn5 n5 vpt vss vss sg13_lv_nmos w=8u l=2u ng=1 m=4
xn6 n6 vpt nsp vss sg13_lv_nmos w=8u l=2u ng=1 m=32
xrp nsp vss vss rhigh w=1u l=81u b=0

* Weak-inversion drain conductance is about 10 % per 100 mV here, so every PTAT device works
* under a cascode. Its gate comes from the PTAT branch itself (xncas), because a cascode hung on
* the other core left the operating point without a Newton solution. The cascode of xn6 has its density, so both drains sit at one level,
* and the diode of xn5 closes through the follower xsf to leave room for its cascode.
xc5 npx vcas n5 vss sg13_lv_nmos w=8u l=1u ng=1 m=1
xc6 npt vcas n6 vss sg13_lv_nmos w=8u l=1u ng=1 m=8
xsf vdda npx vpt vss sg13_lv_nmos w=0.5u l=4u ng=1
xnsf vpt vgm nsf1 vss sg13_lv_nmos w=1.06u l=3u ng=1
xnsf1 nsf1 vgm nsf2 vss sg13_lv_nmos w=1.06u l=3u ng=1
xnsf2 nsf2 vgm nsf3 vss sg13_lv_nmos w=1.06u l=3u ng=1
xnsf3 nsf3 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1
* cascode gate, about 0.4 V
xp9 vcas npt vdda vdda sg13_lv_pmos w=4u l=8u ng=1
xncas vcas vcas vss vss sg13_lv_nmos w=0.5u l=6u ng=1
xp7 npt npt vdda vdda sg13_lv_pmos w=4u l=8u ng=1
xp8 npx npt vdda vdda sg13_lv_pmos w=4u l=8u ng=1

* start-up
* The long pull-up draws about 0.1 uA. Both cores must run before the sense stack pulls nst low.
xps1 nst vss nps vdda sg13_lv_pmos w=0.3u l=30u ng=1
xps2 nps vss vdda vdda sg13_lv_pmos w=0.3u l=30u ng=1
xns1 nst vgm nsm vss sg13_lv_nmos w=4u l=0.5u ng=1
xns2 nsm vpt vss vss sg13_lv_nmos w=8u l=2u ng=1 m=8
xnk1 ngm nst vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xnk2 npt nst vss vss sg13_lv_nmos w=0.5u l=2u ng=1

* sinks at both rates
xnpix ib_pix vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xccm ib_cm vcas ncm vss sg13_lv_nmos w=8u l=1u ng=1 m=1
xncm ncm vpt vss vss sg13_lv_nmos w=8u l=2u ng=1 m=4

* quartered sinks
* A quarter finger is a string of four fingers, a half finger a string of two. The first string
* always conducts; lpb opens the drain switch of the other three.
xncb00 ib_cbia vgm ncb0s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xncb01 ncb0s1 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xncb10 ncb vgm ncb1s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xncb11 ncb1s1 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xscb ib_cbia lpb ncb vss sg13_lv_nmos w=1u l=0.13u ng=1

xnb000 ib_buf0 vgm nb00s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb001 nb00s1 vgm nb00s2 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb002 nb00s2 vgm nb00s3 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb003 nb00s3 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb010 nb0 vgm nb01s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb011 nb01s1 vgm nb01s2 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb012 nb01s2 vgm nb01s3 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb013 nb01s3 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xsb0 ib_buf0 lpb nb0 vss sg13_lv_nmos w=1u l=0.13u ng=1

xnb100 ib_buf1 vgm nb10s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb101 nb10s1 vgm nb10s2 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb102 nb10s2 vgm nb10s3 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb103 nb10s3 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb110 nb1 vgm nb11s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb111 nb11s1 vgm nb11s2 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb112 nb11s2 vgm nb11s3 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb113 nb11s3 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xsb1 ib_buf1 lpb nb1 vss sg13_lv_nmos w=1u l=0.13u ng=1

xnb200 ib_buf2 vgm nb20s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb201 nb20s1 vgm nb20s2 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb202 nb20s2 vgm nb20s3 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb203 nb20s3 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb210 nb2 vgm nb21s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb211 nb21s1 vgm nb21s2 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb212 nb21s2 vgm nb21s3 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb213 nb21s3 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xsb2 ib_buf2 lpb nb2 vss sg13_lv_nmos w=1u l=0.13u ng=1

xnb300 ib_buf3 vgm nb30s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb301 nb30s1 vgm nb30s2 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb302 nb30s2 vgm nb30s3 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb303 nb30s3 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnb310 nb3 vgm nb31s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb311 nb31s1 vgm nb31s2 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb312 nb31s2 vgm nb31s3 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnb313 nb31s3 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xsb3 ib_buf3 lpb nb3 vss sg13_lv_nmos w=1u l=0.13u ng=1

xnfs00 ib_fs vgm nfs0s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnfs01 nfs0s1 vgm nfs0s2 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnfs02 nfs0s2 vgm nfs0s3 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnfs03 nfs0s3 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=1
xnfs10 nfs vgm nfs1s1 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnfs11 nfs1s1 vgm nfs1s2 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnfs12 nfs1s2 vgm nfs1s3 vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xnfs13 nfs1s3 vgm vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=3
xsfs ib_fs lpb nfs vss sg13_lv_nmos w=1u l=0.13u ng=1

* DAC reference
* 8.5 um against the core's 8 um, so the DAC's 15 steps above code 16 reach 320 mV at slow_cold,
* past the 315 mV of the largest offset before trim
xnd0 nd0 vpt vss vss sg13_lv_nmos w=8.5u l=2u ng=1 m=1
xcd0 ib_dac vcas nd0 vss sg13_lv_nmos w=2u l=1u ng=1 m=1
xnd1 nd1 vpt vss vss sg13_lv_nmos w=8.5u l=2u ng=1 m=3
xcd1 ndac vcas nd1 vss sg13_lv_nmos w=2u l=1u ng=1 m=3
xsd ib_dac lpb ndac vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends bias
