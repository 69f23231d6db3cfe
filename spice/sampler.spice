* Ping-pong sampling capacitors for one side

.subckt sampler in out t0 t0b t1 t1b r0 r0b r1 r1b vdda vss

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

* read switches
* Small: they only charge the follower gate, and their capacitance shares charge with
* the held sample at every swap.
xr0n out r0 c0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xr0p out r0b c0 vdda sg13_lv_pmos w=1u l=0.13u ng=1
xr1n out r1 c1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xr1p out r1b c1 vdda sg13_lv_pmos w=1u l=0.13u ng=1
.ends sampler
