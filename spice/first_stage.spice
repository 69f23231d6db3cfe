* Limscan first stage: regulated columns, 1:4 mirrors, bleeds with common-mode loop, trim DAC

.subckt first_stage col_a col_b dum out_a out_b d0 d1 d2 d3 d4 dh lpb ib_fs ib_dac ib_cm vdda vss

* path A column regulation
* xma is a site finger at the bias core's density, so the column rests near the core's vgm. xrxa sets the
* amplifier gain to about 5, which keeps the loop damped with 1.2 pF on the column.
xma nga col_a vss vss sg13_lv_nmos w=1.06u l=3u ng=1
xrxa vdda nga vss rhigh w=0.5u l=78u b=0
* weak inversion at 2.1 uA for the largest gm on the column
xmca mina nga col_a vss sg13_lv_nmos w=8u l=0.5u ng=1

* path A mirror 1:4
* 0.1 V across each degeneration resistor at any corner, since the common-mode loop fixes I x R
xpia mina mina nsia vdda sg13_lv_pmos w=8u l=1u ng=1
xrdia vdda nsia vss rhigh w=1u l=32u b=0
xpoa1 out_a mina nsoa1 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdoa1 vdda nsoa1 vss rhigh w=1u l=32u b=0
xpoa2 out_a mina nsoa2 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdoa2 vdda nsoa2 vss rhigh w=1u l=32u b=0
xpoa3 out_a mina nsoa3 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdoa3 vdda nsoa3 vss rhigh w=1u l=32u b=0
xpoa4 out_a mina nsoa4 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdoa4 vdda nsoa4 vss rhigh w=1u l=32u b=0

* path A bleed
* Four equal segments, together 15 uA in saturation at fast_hot with 0.17 V on the resistors. lpb
* parks three, so the last one runs the low-power current at the full-rate density and vbl stays
* within the common-mode amplifier's range in both modes.
* The bleed feeds the mirror input, not the column. A site that draws less than the bleed then
* empties the mirror and pushes the bleed out of saturation, while the cascode keeps the column
* regulated; fed into the column, the surplus charged 3 pF of column wire by 0.1 V, and that took
* most of a slot to discharge. The bleed's drain now sits at the mirror's gate, up to 0.87 V at
* fast_hot, so its resistors drop half what they did, and each device is 3 um by 1.4 um: at 1.5 um
* by 2.8 um it left saturation there and took about a third of the signal current.
xpba0 mina vbl nsba0 vdda sg13_lv_pmos w=3u l=1.4u ng=1
xrba0 vdda nsba0 vss rhigh w=1u l=40u b=0
xpba1 mina vblp nsba1 vdda sg13_lv_pmos w=3u l=1.4u ng=1
xrba1 vdda nsba1 vss rhigh w=1u l=40u b=0
xpba2 mina vblp nsba2 vdda sg13_lv_pmos w=3u l=1.4u ng=1
xrba2 vdda nsba2 vss rhigh w=1u l=40u b=0
xpba3 mina vblp nsba3 vdda sg13_lv_pmos w=3u l=1.4u ng=1
xrba3 vdda nsba3 vss rhigh w=1u l=40u b=0

* path A load
* Four 120 kOhm segments in parallel, three of them opened by lpb.
xrla0 out_a vss vss rhigh w=1u l=81u b=0
xrla1 out_a nla1 vss rhigh w=1u l=81u b=0
xrla2 out_a nla2 vss rhigh w=1u l=81u b=0
xrla3 out_a nla3 vss rhigh w=1u l=81u b=0
xsla1 nla1 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xsla2 nla2 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xsla3 nla3 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xcla out_a vss cap_cmim w=18.2u l=18.2u

* path B column regulation
xmb ngb col_b vss vss sg13_lv_nmos w=1.06u l=3u ng=1
xrxb vdda ngb vss rhigh w=0.5u l=78u b=0
xmcb minb ngb col_b vss sg13_lv_nmos w=8u l=0.5u ng=1

* path B mirror 1:4
xpib minb minb nsib vdda sg13_lv_pmos w=8u l=1u ng=1
xrdib vdda nsib vss rhigh w=1u l=32u b=0
xpob1 out_b minb nsob1 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdob1 vdda nsob1 vss rhigh w=1u l=32u b=0
xpob2 out_b minb nsob2 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdob2 vdda nsob2 vss rhigh w=1u l=32u b=0
xpob3 out_b minb nsob3 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdob3 vdda nsob3 vss rhigh w=1u l=32u b=0
xpob4 out_b minb nsob4 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdob4 vdda nsob4 vss rhigh w=1u l=32u b=0

* path B bleed
xpbb0 minb vbl nsbb0 vdda sg13_lv_pmos w=3u l=1.4u ng=1
xrbb0 vdda nsbb0 vss rhigh w=1u l=40u b=0
xpbb1 minb vblp nsbb1 vdda sg13_lv_pmos w=3u l=1.4u ng=1
xrbb1 vdda nsbb1 vss rhigh w=1u l=40u b=0
xpbb2 minb vblp nsbb2 vdda sg13_lv_pmos w=3u l=1.4u ng=1
xrbb2 vdda nsbb2 vss rhigh w=1u l=40u b=0
xpbb3 minb vblp nsbb3 vdda sg13_lv_pmos w=3u l=1.4u ng=1
xrbb3 vdda nsbb3 vss rhigh w=1u l=40u b=0

* parked bleed gates
* One gate line serves the switched segments of both paths, so they stay matched. The switches carry
* only gate charge and are drawn small. In low-power mode the pull-up holds the line at vdda.
xilpn lp lpb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xilpp lp lpb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xtbn vbl lpb vblp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtbp vbl lp vblp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xpkb vblp lpb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1

* path B load
xrlb0 out_b vss vss rhigh w=1u l=81u b=0
xrlb1 out_b nlb1 vss rhigh w=1u l=81u b=0
xrlb2 out_b nlb2 vss rhigh w=1u l=81u b=0
xrlb3 out_b nlb3 vss rhigh w=1u l=81u b=0
xslb1 nlb1 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xslb2 nlb2 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xslb3 nlb3 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xclb out_b vss cap_cmim w=18.2u l=18.2u

* dummy line clamp
* Same amplifier as the columns, so dum rests at the column level while it feeds the
* pre-selected pair (20 uA, 40 uA at fast_hot).
xmd ngd dum vss vss sg13_lv_nmos w=1.06u l=3u ng=1
xrxd vdda ngd vss rhigh w=0.5u l=78u b=0
xmcd vdda ngd dum vss sg13_lv_nmos w=16u l=0.5u ng=1

* common-mode reference
* PTAT current into four load segments in series, so the level tracks the sense legs
xpcm ib_cm ib_cm vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xpcr vcmr ib_cm vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=2
xrcr1 vcmr ncr vss rhigh w=1u l=81u b=0
xrcr2 ncr ncr2 vss rhigh w=1u l=81u b=0
xrcr3 ncr2 ncr3 vss rhigh w=1u l=81u b=0
xrcr4 ncr3 vss vss rhigh w=1u l=81u b=0

* common-mode sense
* A copy of each mirror's input device feeds vcs, so the loop reads the mean column current ahead
* of the 15 ns output pole and follows a one-sided neighbour within the slot. Each leg is four load
* segments, twice the outputs' common mode, which keeps the amplifier's input high enough for vbl to
* reach 0.75 V and turn the bleed nearly off at slow_cold. lpb opens three legs as it does the loads.
xpra vcs mina nsra vdda sg13_lv_pmos w=8u l=1u ng=1
xrdra vdda nsra vss rhigh w=1u l=32u b=0
xprb vcs minb nsrb vdda sg13_lv_pmos w=8u l=1u ng=1
xrdrb vdda nsrb vss rhigh w=1u l=32u b=0
xrs0a vcs nrs0 vss rhigh w=1u l=81u b=0
xrs0b nrs0 nrt0 vss rhigh w=1u l=81u b=0
xrs0c nrt0 nru0 vss rhigh w=1u l=81u b=0
xrs0d nru0 vss vss rhigh w=1u l=81u b=0
xrs1a vcs nrs1 vss rhigh w=1u l=81u b=0
xrs1b nrs1 nrt1 vss rhigh w=1u l=81u b=0
xrs1c nrt1 nru1 vss rhigh w=1u l=81u b=0
xrs1d nru1 nss1 vss rhigh w=1u l=81u b=0
xrs2a vcs nrs2 vss rhigh w=1u l=81u b=0
xrs2b nrs2 nrt2 vss rhigh w=1u l=81u b=0
xrs2c nrt2 nru2 vss rhigh w=1u l=81u b=0
xrs2d nru2 nss2 vss rhigh w=1u l=81u b=0
xrs3a vcs nrs3 vss rhigh w=1u l=81u b=0
xrs3b nrs3 nrt3 vss rhigh w=1u l=81u b=0
xrs3c nrt3 nru3 vss rhigh w=1u l=81u b=0
xrs3d nru3 nss3 vss rhigh w=1u l=81u b=0
xss1 nss1 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xss2 nss2 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xss3 nss3 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1

* common-mode amplifier
xpfs ib_fs ib_fs vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=4
* Tail at twice ib_fs for slew, each side degenerated so the loop's crossover stays where it was.
* In low-power mode the degeneration grows sixfold with the tail's quartered current, so the
* crossover falls with the mirror poles, whose drawn wiring costs them more at the low currents; a
* fixed resistor halved it only.
xpt nt ib_fs vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=8
xp1 vbl vcs ns1 vdda sg13_lv_pmos w=2u l=1u ng=1 m=2
xrs1 nt nd1 vss rhigh w=1u l=32u b=0
xrl1 nd1 ns1 vss rhigh w=1u l=160u b=0
xsd1 nd1 lp ns1 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xp2 ncq vcmr ns2 vdda sg13_lv_pmos w=2u l=1u ng=1 m=2
xrs2 nt nd2 vss rhigh w=1u l=32u b=0
xrl2 nd2 ns2 vss rhigh w=1u l=160u b=0
xsd2 nd2 lp ns2 vdda sg13_lv_pmos w=2u l=0.13u ng=1
xnq ncq ncq vss vss sg13_lv_nmos w=4u l=2u ng=1
xnp vbl ncq vss vss sg13_lv_nmos w=4u l=2u ng=1
* dominant pole of the common-mode loop, with a zero near 3 MHz against the mirror poles
xccm nzc vbl cap_cmim w=46u l=46u
xrzc vdda nzc vss rhigh w=1u l=12u b=0

* trim DAC reference
* Unit 93 nA from the PTAT sink; long devices keep the unit in strong inversion for noise.
xpdr ib_dac ib_dac vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 m=5

* DAC cells
* A set bit steers its cell into col_a, which lowers out_a.
xpu0 nu0 ib_dac vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 m=1
xsa0 nu0 d0 col_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb0 nu0 d0b col_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpu1 nu1 ib_dac vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 m=2
xsa1 nu1 d1 col_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb1 nu1 d1b col_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpu2 nu2 ib_dac vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 m=4
xsa2 nu2 d2 col_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb2 nu2 d2b col_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpu3 nu3 ib_dac vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 m=8
xsa3 nu3 d3 col_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xsb3 nu3 d3b col_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xpu4 nu4 ib_dac vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 m=16
xsa4 nu4 d4 col_a vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb4 nu4 d4b col_b vss sg13_lv_nmos w=2u l=0.13u ng=1

* half-step cell, two units in series
* With dh low it sits in col_a; dh moves it to col_b and raises out_a - out_b by half a step.
xpuh1 nuh1 ib_dac vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1
xpuh2 nuh ib_dac nuh1 vdda sg13_lv_pmos w=0.5u l=20u ng=1
xsah nuh dhb col_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsbh nuh dh col_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* offset cell
* A fixed 1.5 units into col_b centres the transfer on code 16 with dh low.
xpuf nuf ib_dac vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1
xpuf1 nuf1 ib_dac vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1
xpuf2 nuf ib_dac nuf1 vdda sg13_lv_pmos w=0.5u l=20u ng=1
xsbf nuf vdda col_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* code complements
xid0n d0b d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xid0p d0b d0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xid1n d1b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xid1p d1b d1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xid2n d2b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xid2p d2b d2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xid3n d3b d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xid3p d3b d3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xid4n d4b d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xid4p d4b d4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xidhn dhb dh vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xidhp dhb dh vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends first_stage
