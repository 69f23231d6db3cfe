* Limscan electrode site: two input devices of four fingers and their switched-capacitor resistors

.subckt site ea eb col_a col_b dum sel pre lpb phi1 phi1b phi2 phi2b vref vdda vss

* input device A
* W/L 4.24/3 gives 38 uS at 2.5 uA (gm/Id 15, near weak inversion). The channel's noise is mostly
* column current noise referred to the gate through this gm, so the wide finger took it from 51 uV to
* 33 uV at slow_hot, and 12.7 um2 a finger halves the gm mismatch of a 1.06 um finger. Four gates of
* 1.06 um keep each finger within its 2.5 um slice of the site.
xma0 da0 ea sa0 vss sg13_lv_nmos w=4.24u l=3u ng=4
xma1 da1 ea sa1 vss sg13_lv_nmos w=4.24u l=3u ng=4
xma2 da2 ea sa2 vss sg13_lv_nmos w=4.24u l=3u ng=4
xma3 da3 ea sa3 vss sg13_lv_nmos w=4.24u l=3u ng=4

* Every finger has a source switch, so the always-on finger 0 carries the same
* degeneration as the others and gm falls exactly fourfold when lpb is low.
* 1 um drops 2 mV at 2.5 uA and slow_cold
xla0 sa0 vdda vss vss sg13_lv_nmos w=1u l=0.13u
xla1 sa1 lpb vss vss sg13_lv_nmos w=1u l=0.13u
xla2 sa2 lpb vss vss sg13_lv_nmos w=1u l=0.13u
xla3 sa3 lpb vss vss sg13_lv_nmos w=1u l=0.13u

* drain switches A, kept small for a light idle column load
* They drop 40 mV at slow_cold and the finger stays saturated.
xsa0 da0 sel col_a vss sg13_lv_nmos w=0.5u l=0.13u
xsa1 da1 sel col_a vss sg13_lv_nmos w=0.5u l=0.13u
xsa2 da2 sel col_a vss sg13_lv_nmos w=0.5u l=0.13u
xsa3 da3 sel col_a vss sg13_lv_nmos w=0.5u l=0.13u
xpa0 da0 pre dum vss sg13_lv_nmos w=0.5u l=0.13u
xpa1 da1 pre dum vss sg13_lv_nmos w=0.5u l=0.13u
xpa2 da2 pre dum vss sg13_lv_nmos w=0.5u l=0.13u
xpa3 da3 pre dum vss sg13_lv_nmos w=0.5u l=0.13u

* input device B, same as A
xmb0 db0 eb sb0 vss sg13_lv_nmos w=4.24u l=3u ng=4
xmb1 db1 eb sb1 vss sg13_lv_nmos w=4.24u l=3u ng=4
xmb2 db2 eb sb2 vss sg13_lv_nmos w=4.24u l=3u ng=4
xmb3 db3 eb sb3 vss sg13_lv_nmos w=4.24u l=3u ng=4

xlb0 sb0 vdda vss vss sg13_lv_nmos w=1u l=0.13u
xlb1 sb1 lpb vss vss sg13_lv_nmos w=1u l=0.13u
xlb2 sb2 lpb vss vss sg13_lv_nmos w=1u l=0.13u
xlb3 sb3 lpb vss vss sg13_lv_nmos w=1u l=0.13u

xsb0 db0 sel col_b vss sg13_lv_nmos w=0.5u l=0.13u
xsb1 db1 sel col_b vss sg13_lv_nmos w=0.5u l=0.13u
xsb2 db2 sel col_b vss sg13_lv_nmos w=0.5u l=0.13u
xsb3 db3 sel col_b vss sg13_lv_nmos w=0.5u l=0.13u
xpb0 db0 pre dum vss sg13_lv_nmos w=0.5u l=0.13u
xpb1 db1 pre dum vss sg13_lv_nmos w=0.5u l=0.13u
xpb2 db2 pre dum vss sg13_lv_nmos w=0.5u l=0.13u
xpb3 db3 pre dum vss sg13_lv_nmos w=0.5u l=0.13u

* SC resistor A, 20 fF with switch and wire parasitics
* At vref (0.32 V to 0.35 V) the PMOS is off, so the NMOS sets Ron.
* 2.2 um gave 3.8 kOhm at slow_cold with vref at 0.42 V, less at the lower vref now, and a narrower switch
* leaves room for the drawn capacitor beside the dummy junctions.
xn1a ea phi1 ca vss sg13_lv_nmos w=2.2u l=0.13u
xp1a ea phi1b ca vdda sg13_lv_pmos w=1u l=0.13u
xn2a ca phi2 vref vss sg13_lv_nmos w=2.2u l=0.13u
xp2a ca phi2b vref vdda sg13_lv_pmos w=1u l=0.13u

* Half-size dummies on the complementary phase, one on each side of every
* switch, take back the channel charge and edge feedthrough that the switch
* releases. Without them the 400 switches of a half column pump about 5 uA
* out of vref and shift every gate by tens of millivolts.
xdn1ag ea phi1b ea vss sg13_lv_nmos w=1.1u l=0.13u
xdn1ac ca phi1b ca vss sg13_lv_nmos w=1.1u l=0.13u
xdn2ac ca phi2b ca vss sg13_lv_nmos w=1.1u l=0.13u
xdn2ar vref phi2b vref vss sg13_lv_nmos w=1.1u l=0.13u
xdp1ag ea phi1 ea vdda sg13_lv_pmos w=0.5u l=0.13u
xdp1ac ca phi1 ca vdda sg13_lv_pmos w=0.5u l=0.13u
xdp2ac ca phi2 ca vdda sg13_lv_pmos w=0.5u l=0.13u
xdp2ar vref phi2 vref vdda sg13_lv_pmos w=0.5u l=0.13u

* 1.94 um rather than 1.98 um, because the drawn switch rows and strap add about 3.5 fF
* of wiring to ca. With it the site switches 20.1 fF at typical, 21.0 fF at slow_cold
* and 19.4 fF at fast_hot after extraction.
xca ca vss cap_cmim w=1.94u l=1.94u

* SC resistor B, 400 fF, switches as for A (Ron x C is 1.8 ns of a 25 ns phase at slow_cold)
xn1b eb phi1 cb vss sg13_lv_nmos w=3.5u l=0.13u
xp1b eb phi1b cb vdda sg13_lv_pmos w=1u l=0.13u
xn2b cb phi2 vref vss sg13_lv_nmos w=3.5u l=0.13u
xp2b cb phi2b vref vdda sg13_lv_pmos w=1u l=0.13u

* dummies as for A
xdn1bg eb phi1b eb vss sg13_lv_nmos w=1.75u l=0.13u
xdn1bc cb phi1b cb vss sg13_lv_nmos w=1.75u l=0.13u
xdn2bc cb phi2b cb vss sg13_lv_nmos w=1.75u l=0.13u
xdn2br vref phi2b vref vss sg13_lv_nmos w=1.75u l=0.13u
xdp1bg eb phi1 eb vdda sg13_lv_pmos w=0.5u l=0.13u
xdp1bc cb phi1 cb vdda sg13_lv_pmos w=0.5u l=0.13u
xdp2bc cb phi2 cb vdda sg13_lv_pmos w=0.5u l=0.13u
xdp2br vref phi2 vref vdda sg13_lv_pmos w=0.5u l=0.13u

* 400 fF at typical, 438 fF at slow_cold and 363 fF at fast_hot, before the drawn wiring
xcb cb vss cap_cmim w=15.87u l=15.87u

.ends site
