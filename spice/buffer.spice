* Miller two-stage op-amp, NMOS input so it reaches 0.35 V at 1.08 V supply

.subckt buffer inp inn out ib vdda vss

* bias from the ib sink
* 2.5 uA, 1.25 uA/um like every PMOS mirror here
xmbp ib ib vdda vdda sg13_lv_pmos w=2u l=1u ng=1
* 1.25 uA into the NMOS diode. Every NMOS mirror here is made of the same 2 um fingers,
* because narrow lv NMOS devices carry far more current per width than wide ones.
xmbq nbias ib vdda vdda sg13_lv_pmos w=1u l=1u ng=1
xmbn nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1

* input pair
* 5 uA tail at 0.1 V drain voltage
xmt tail nbias vss vss sg13_lv_nmos w=8u l=1u ng=4
* Weak inversion keeps Vgs near 0.25 V at slow_cold. The pair is small because its gate
* charge loads the CBIA output while the follower slews.
xm1 d1 inn s1 vss sg13_lv_nmos w=4u l=0.5u ng=1
xm2 d2 inp s2 vss sg13_lv_nmos w=4u l=0.5u ng=1
* Degeneration lowers gm for the same tail current, so Cc and with it the slew time shrink.
xrs1 s1 tail vss rhigh w=1u l=8u b=0
xrs2 s2 tail vss rhigh w=1u l=8u b=0

* mirror load
xm3 d1 d1 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
xm4 d2 d1 vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1

* output stage
* about 13 uA, near the load density so d2 rests at d1
xm5 out d2 vdda vdda sg13_lv_pmos w=12u l=0.5u ng=2
* 11.25 uA sink, about 20% more in use because the output sits above the diode voltage
xm6 out nbias vss vss sg13_lv_nmos w=18u l=1u ng=9

* compensation
* zero nulling, about 2/gm of the output device
xrz d2 cz vss rhigh w=1u l=4u b=0
* 0.4 pF, the tail current over it sets the slew
xcc cz out cap_cmim w=16u l=16u
.ends buffer
