* Ping-pong sampling capacitors for one side, each with its own output follower

.subckt sampler in out t0 t0b t1 t1b r0 r0b r1 r1b ib vdda vss

* hold capacitors, 1.5 pF each
xc0 c0 vss cap_cmim w=31.5u l=31.5u
xc1 c1 vss cap_cmim w=31.5u l=31.5u

* track switches
* Wide for a time constant of a few ns with 1.5 pF. The PMOS is twice the NMOS, so their
* channel charges roughly cancel at mid-range.
xt0n in t0 c0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xt0p in t0b c0 vdda sg13_lv_pmos w=6u l=0.13u ng=1
xt1n in t1 c1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xt1p in t1b c1 vdda sg13_lv_pmos w=6u l=0.13u ng=1

* output followers
* Each capacitor keeps its own follower, so no node that the other capacitor held last is ever
* joined to it. The follower of the tracking capacitor settles with it and is already at the new
* sample when the swap puts it on the pin.
xfollow0 c0 f0 f0 ib vdda vss buffer
xfollow1 c1 f1 f1 ib1 vdda vss buffer

* bias copy for the second follower
* A PMOS twin of the first follower's 2.5 uA diode feeds an NMOS mirror that sinks the same
* current from the second follower's diode, so both followers follow the mode switch of ib.
xcopy_p copy ib vdda vdda sg13_lv_pmos w=2u l=1u ng=1
xcopy_d copy copy vss vss sg13_lv_nmos w=4u l=1u ng=2
xcopy_n ib1 copy vss vss sg13_lv_nmos w=4u l=1u ng=2

* read switches
* Between low-impedance follower outputs and the pin, so their charge and the pin's load settle
* on the follower.
xr0n f0 r0 out vss sg13_lv_nmos w=1u l=0.13u ng=1
xr0p f0 r0b out vdda sg13_lv_pmos w=2u l=0.13u ng=1
xr1n f1 r1 out vss sg13_lv_nmos w=1u l=0.13u ng=1
xr1p f1 r1b out vdda sg13_lv_pmos w=2u l=0.13u ng=1
.ends sampler
