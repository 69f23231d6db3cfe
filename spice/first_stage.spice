* Limscan first stage: regulated columns, 1:4 mirrors, bleeds with common-mode loop, trim DAC

.subckt first_stage col_a col_b dum out_a out_b d0 d1 d2 d3 d4 dh lpb ib_fs ib_dac ib_cm vdda vss

* path A column regulation
* xma is two site fingers at the bias core's density, so the column rests near the core's vgm. Two
* fingers on half the resistor keep the amplifier gain near 5, which keeps the loop damped with 1.2 pF
* on the column, and halve the noise that the amplifier writes onto the column capacitance.
xma nga col_a vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=2
xrxa vdda nga vss rhigh w=1u l=78u b=0
* weak inversion at 2.1 uA for the largest gm on the column
xmca mina nga col_a vss sg13_lv_nmos w=8u l=0.5u ng=1

* path A mirror 1:4
* 0.1 V across each degeneration resistor at any corner, since the common-mode loop fixes I x R.
* The 60 kOhm loads need only about 1 uA from the mirror, so 64 squares give the same drop at half
* the noise current. Wide for a low Vsg, which leaves xmca 40 mV above saturation at slow_hot.
xpia mina mina nsia vdda sg13_lv_pmos w=8u l=1u ng=1
xrdia vdda nsia vss rhigh w=1u l=64u b=0
xpoa1 out_a mina nsoa1 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdoa1 vdda nsoa1 vss rhigh w=1u l=64u b=0
xpoa2 out_a mina nsoa2 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdoa2 vdda nsoa2 vss rhigh w=1u l=64u b=0
xpoa3 out_a mina nsoa3 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdoa3 vdda nsoa3 vss rhigh w=1u l=64u b=0
xpoa4 out_a mina nsoa4 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdoa4 vdda nsoa4 vss rhigh w=1u l=64u b=0

* path A bleed
* Most of the bleed is a plain rhigh across the whole headroom, whose noise current is the lowest
* for its current. Four segments of 564 squares give 2.2 uA at slow_cold, the corner that needs the
* least bleed, and lp opens three of them at the vdda end.
xrfa0 vdda col_a vss rhigh w=0.5u l=282u b=0
xrfa1 nfa1 col_a vss rhigh w=0.5u l=282u b=0
xrfa2 nfa2 col_a vss rhigh w=0.5u l=282u b=0
xrfa3 nfa3 col_a vss rhigh w=0.5u l=282u b=0
xsfa1 nfa1 lp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xsfa2 nfa2 lp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xsfa3 nfa3 lp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1

* The common-mode loop drives the rest through four equal segments, 12 uA together at fast_hot.
* lpb parks three, so the last one runs the low-power current at the full-rate density and vbl stays
* within the common-mode amplifier's range in both modes. The segments are 1.5 um wide because at
* fast_hot, where they carry the most, a 1 um segment's Vsg left xnp 8 mV above saturation; 2 um
* cost the low-power common-mode loop 6 degrees there.
xpba0 col_a vbl nsba0 vdda sg13_lv_pmos w=1.5u l=2.8u ng=1
xrba0 vdda nsba0 vss rhigh w=1u l=120u b=0
xpba1 col_a vblp nsba1 vdda sg13_lv_pmos w=1.5u l=2.8u ng=1
xrba1 vdda nsba1 vss rhigh w=1u l=120u b=0
xpba2 col_a vblp nsba2 vdda sg13_lv_pmos w=1.5u l=2.8u ng=1
xrba2 vdda nsba2 vss rhigh w=1u l=120u b=0
xpba3 col_a vblp nsba3 vdda sg13_lv_pmos w=1.5u l=2.8u ng=1
xrba3 vdda nsba3 vss rhigh w=1u l=120u b=0

* path A load
* Four 240 kOhm segments in parallel, three of them opened by lpb. The first stage takes a gain of
* about 20 and the CBIA 5, so the CBIA's noise counts for little at the input. 250 fF keeps the
* output pole near 10 MHz.
xrla0 out_a vss vss rhigh w=1u l=162u b=0
xrla1 out_a nla1 vss rhigh w=1u l=162u b=0
xrla2 out_a nla2 vss rhigh w=1u l=162u b=0
xrla3 out_a nla3 vss rhigh w=1u l=162u b=0
xsla1 nla1 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xsla2 nla2 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xsla3 nla3 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xcla out_a vss cap_cmim w=12.9u l=12.9u

* path B column regulation
xmb ngb col_b vss vss sg13_lv_nmos w=1.06u l=3u ng=1 m=2
xrxb vdda ngb vss rhigh w=1u l=78u b=0
xmcb minb ngb col_b vss sg13_lv_nmos w=8u l=0.5u ng=1

* path B mirror 1:4
xpib minb minb nsib vdda sg13_lv_pmos w=8u l=1u ng=1
xrdib vdda nsib vss rhigh w=1u l=64u b=0
xpob1 out_b minb nsob1 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdob1 vdda nsob1 vss rhigh w=1u l=64u b=0
xpob2 out_b minb nsob2 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdob2 vdda nsob2 vss rhigh w=1u l=64u b=0
xpob3 out_b minb nsob3 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdob3 vdda nsob3 vss rhigh w=1u l=64u b=0
xpob4 out_b minb nsob4 vdda sg13_lv_pmos w=8u l=1u ng=1
xrdob4 vdda nsob4 vss rhigh w=1u l=64u b=0

* path B bleed
xrfb0 vdda col_b vss rhigh w=0.5u l=282u b=0
xrfb1 nfb1 col_b vss rhigh w=0.5u l=282u b=0
xrfb2 nfb2 col_b vss rhigh w=0.5u l=282u b=0
xrfb3 nfb3 col_b vss rhigh w=0.5u l=282u b=0
xsfb1 nfb1 lp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xsfb2 nfb2 lp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xsfb3 nfb3 lp vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1

xpbb0 col_b vbl nsbb0 vdda sg13_lv_pmos w=1.5u l=2.8u ng=1
xrbb0 vdda nsbb0 vss rhigh w=1u l=120u b=0
xpbb1 col_b vblp nsbb1 vdda sg13_lv_pmos w=1.5u l=2.8u ng=1
xrbb1 vdda nsbb1 vss rhigh w=1u l=120u b=0
xpbb2 col_b vblp nsbb2 vdda sg13_lv_pmos w=1.5u l=2.8u ng=1
xrbb2 vdda nsbb2 vss rhigh w=1u l=120u b=0
xpbb3 col_b vblp nsbb3 vdda sg13_lv_pmos w=1.5u l=2.8u ng=1
xrbb3 vdda nsbb3 vss rhigh w=1u l=120u b=0

* parked bleed gates
* One gate line serves the switched segments of both paths, so they stay matched. The switches carry
* only gate charge and are drawn small. In low-power mode the pull-up holds the line at vdda.
xilpn lp lpb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xilpp lp lpb vdda vdda sg13_lv_pmos w=0.6u l=0.13u ng=1
xtbn vbl lpb vblp vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xtbp vbl lp vblp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1
xpkb vblp lpb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1

* path B load
xrlb0 out_b vss vss rhigh w=1u l=162u b=0
xrlb1 out_b nlb1 vss rhigh w=1u l=162u b=0
xrlb2 out_b nlb2 vss rhigh w=1u l=162u b=0
xrlb3 out_b nlb3 vss rhigh w=1u l=162u b=0
xslb1 nlb1 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xslb2 nlb2 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xslb3 nlb3 lpb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xclb out_b vss cap_cmim w=12.9u l=12.9u

* dummy line clamp
* Same amplifier as the columns, so dum rests at the column level while it feeds the
* pre-selected pair (20 uA, 40 uA at fast_hot).
xmd ngd dum vss vss sg13_lv_nmos w=1.06u l=3u ng=1
xrxd vdda ngd vss rhigh w=0.5u l=78u b=0
xmcd vdda ngd dum vss sg13_lv_nmos w=16u l=0.5u ng=1

* common-mode reference
* PTAT current into one load segment, drawn as two halves, so the level tracks the loads
xpcm ib_cm ib_cm vdda vdda sg13_lv_pmos w=2u l=4u ng=1
xpcr vcmr ib_cm vdda vdda sg13_lv_pmos w=2u l=4u ng=1 m=2
xrcr1 vcmr ncr vss rhigh w=1u l=81u b=0
xrcr2 ncr vss vss rhigh w=1u l=81u b=0

* common-mode amplifier
xpfs ib_fs ib_fs vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=4
xpt1 nt1 ib_fs vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xpt2 nt2 ib_fs vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xp1 vbl out_a nt1 vdda sg13_lv_pmos w=2u l=1u ng=1
xp2 ncq vcmr nt1 vdda sg13_lv_pmos w=2u l=1u ng=1
xp3 vbl out_b nt2 vdda sg13_lv_pmos w=2u l=1u ng=1
xp4 ncq vcmr nt2 vdda sg13_lv_pmos w=2u l=1u ng=1
xnq ncq ncq vss vss sg13_lv_nmos w=4u l=2u ng=1
xnp vbl ncq vss vss sg13_lv_nmos w=4u l=2u ng=1
* dominant pole of the common-mode loop, with a zero near 3 MHz against the output and mirror poles
* About 3 pF against the loop gain of the 60 kOhm loads
xccm nzc vbl cap_cmim w=45.3u l=45.3u
xrzc vdda nzc vss rhigh w=1u l=12u b=0

* trim DAC reference
* Unit 47 nA from the PTAT sink, a tenth of the reference, for 11 mV a unit on a 60 kOhm load.
* Every cell is degenerated by the same 0.15 V, so its noise current falls to about that of its
* resistor. The drop is a PTAT current on rhigh over the PTAT rhigh, so it holds over process, and
* the unit keeps the plain mirror ratio. R_u is 1888 squares.
xpdr ib_dac ib_dac nsdr vdda sg13_lv_pmos w=1u l=10u ng=1 m=10
xrdr vdda nsdr vss rhigh w=0.5u l=94.4u b=0

* DAC cells
* A set bit steers its cell into col_a, which lowers out_a.
xpu0 nu0 ib_dac nsu0 vdda sg13_lv_pmos w=1u l=10u ng=1 m=1
xru0 vdda nsu0 vss rhigh w=0.5u l=944u b=0
xsa0 nu0 d0 col_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb0 nu0 d0b col_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpu1 nu1 ib_dac nsu1 vdda sg13_lv_pmos w=1u l=10u ng=1 m=2
xru1 vdda nsu1 vss rhigh w=0.5u l=472u b=0
xsa1 nu1 d1 col_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb1 nu1 d1b col_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpu2 nu2 ib_dac nsu2 vdda sg13_lv_pmos w=1u l=10u ng=1 m=4
xru2 vdda nsu2 vss rhigh w=0.5u l=236u b=0
xsa2 nu2 d2 col_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsb2 nu2 d2b col_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpu3 nu3 ib_dac nsu3 vdda sg13_lv_pmos w=1u l=10u ng=1 m=8
xru3 vdda nsu3 vss rhigh w=0.5u l=118u b=0
xsa3 nu3 d3 col_a vss sg13_lv_nmos w=1u l=0.13u ng=1
xsb3 nu3 d3b col_b vss sg13_lv_nmos w=1u l=0.13u ng=1
xpu4 nu4 ib_dac nsu4 vdda sg13_lv_pmos w=1u l=10u ng=1 m=16
xru4 vdda nsu4 vss rhigh w=0.5u l=59u b=0
xsa4 nu4 d4 col_a vss sg13_lv_nmos w=2u l=0.13u ng=1
xsb4 nu4 d4b col_b vss sg13_lv_nmos w=2u l=0.13u ng=1

* half-step cell, two units in series on twice R_u
* With dh low it sits in col_a; dh moves it to col_b and raises out_a - out_b by half a step.
xpuh1 nuh1 ib_dac nsuh vdda sg13_lv_pmos w=1u l=10u ng=1
xruh vdda nsuh vss rhigh w=0.5u l=1888u b=0
xpuh2 nuh ib_dac nuh1 vdda sg13_lv_pmos w=1u l=10u ng=1
xsah nuh dhb col_a vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xsbh nuh dh col_b vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* offset cell
* A fixed 1.5 units into col_b centres the transfer on code 16 with dh low.
xpuf nuf ib_dac nsuf vdda sg13_lv_pmos w=1u l=10u ng=1
xruf vdda nsuf vss rhigh w=0.5u l=944u b=0
xpuf1 nuf1 ib_dac nsuf1 vdda sg13_lv_pmos w=1u l=10u ng=1
xruf1 vdda nsuf1 vss rhigh w=0.5u l=1888u b=0
xpuf2 nuf ib_dac nuf1 vdda sg13_lv_pmos w=1u l=10u ng=1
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
