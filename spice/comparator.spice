* Comparator: static PMOS preamplifier, StrongARM latch with PMOS inputs, SR latch
*
* The preamplifier gives a gain of about 9 ahead of the StrongARM, whose own offset would reach
* the input almost one to one, and it keeps the StrongARM's kickback off inp and inn.

.subckt comparator inp inn clk q vdda vss

* preamplifier bias, about 0.75 uA set by 800 kOhm from a PMOS diode
xmpd pb pb vdda vdda sg13_lv_pmos w=1u l=2u ng=1
xrpb pb vss vss rhigh w=0.5u l=247u b=0
* 3 uA tail
xmpt pt pb vdda vdda sg13_lv_pmos w=4u l=2u ng=1

* preamplifier pair
* 32 um2 each: 0.39 mV threshold sigma a device with the kit's 2.2 mV um for lv PMOS
xmpa an inp pt vdda sg13_lv_pmos w=32u l=1u ng=4
xmpb ap inn pt vdda sg13_lv_pmos w=32u l=1u ng=4
* With resistor loads the gain is the output level over n*UT, so 270 kOhm sets the outputs
* near 0.35 V, as high as the StrongARM inputs allow at slow_cold.
xrla an vss vss rhigh w=1u l=180u b=0
xrlb ap vss vss rhigh w=1u l=180u b=0

* clock inverter
xmip clkb clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xmin clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tail switch, on while clk is high
xmt tail clkb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1

* StrongARM input pair, an falls below ap when inp is above inn
xm1 x1 an tail vdda sg13_lv_pmos w=8u l=0.5u ng=2
xm2 x2 ap tail vdda sg13_lv_pmos w=8u l=0.5u ng=2

* regenerative pair
* The NMOS pair is the largest offset term after the preamplifier, so it is 8 um2.
xm3 o1 o2 x1 vdda sg13_lv_pmos w=4u l=0.5u ng=1
xm4 o2 o1 x2 vdda sg13_lv_pmos w=4u l=0.5u ng=1
xm5 o1 o2 vss vss sg13_lv_nmos w=8u l=1u ng=2
xm6 o2 o1 vss vss sg13_lv_nmos w=8u l=1u ng=2

* reset to ground while clk is low
xmr1 x1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr2 x2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr3 o1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr4 o2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* SR latch of two NOR gates, set by o1 when inp is above inn
xms1 qs1 o2 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xms2 q qb qs1 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xms3 q o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms4 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms5 qs2 o1 vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xms6 qb q qs2 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xms7 qb o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms8 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends comparator
