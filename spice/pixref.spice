* Limscan gate reference: a diode-connected replica of the site fingers at their current density

.subckt pixref vref ib vdda vss

* bias input, 2.5 uA
* long 256 um2 PMOS for low flicker, W/L 1 for 0.8 V of Vsg and degeneration at slow_cold
xpin ib ib sin vdda sg13_lv_pmos w=16u l=16u
* 40 kOhm, 0.1 V of degeneration, wide for low 1/f noise
xrin vdda sin vss rhigh w=2u l=58u b=0

* mirror output, 3 x 2.5 uA
xpout vref ib sout vdda sg13_lv_pmos w=16u l=16u m=3
* 13 kOhm, the same 0.1 V
xrout vdda sout vss rhigh w=4u l=38.4u b=0

* Replica: nine strings of three site fingers in series. Each string runs a
* third of a finger's current at the finger's W/L, so the nine carry three
* fingers' worth (7.5 uA) at the site density with 343 um2 of gate for low flicker.
* The stack reads about 2 mV above a single finger.
xr1 vref vref n1 vss sg13_lv_nmos w=4.24u l=3u ng=4 m=9
xr2 n1 vref n2 vss sg13_lv_nmos w=4.24u l=3u ng=4 m=9
xr3 n2 vref n3 vss sg13_lv_nmos w=4.24u l=3u ng=4 m=9
* source switch of the site fingers, a third as wide for the same drop at a third of the current
xrs n3 vdda vss vss sg13_lv_nmos w=0.33u l=0.13u m=9

* decoupling against the switching kicks of the column's SC resistors
* Every phi2 edge shares vref with 80 pF of column SC capacitors. PMOS gate capacitance to vdda,
* because vref (about 0.3 V) leaves an NMOS gate near threshold while the PMOS channel stays inverted
* with 0.7 V or more across it. 6,000 um2 takes under a quarter of the area of 40 pF of MIM.
xcd vdda vref vdda vdda sg13_lv_pmos w=5u l=5u m=240

.ends pixref
