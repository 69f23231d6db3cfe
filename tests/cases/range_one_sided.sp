* range_one_sided: full rate compresses above zero only, 1% at 30.5 mV; low power below zero only,
* 1% at 25.5 mV

vdiff diff 0 0
bfp outp 0 v = 0.6 + 5*(v(diff) - 3.5832*v(diff)^3*u(v(diff)))
bfn outn 0 v = 0.6 - 5*(v(diff) - 3.5832*v(diff)^3*u(v(diff)))
blp outp_lp 0 v = 0.6 + 5*(v(diff) - 5.126*v(diff)^3*u(-v(diff)))
bln outn_lp 0 v = 0.6 - 5*(v(diff) - 5.126*v(diff)^3*u(-v(diff)))
