* range_known: full rate 10 V/V with a cubic knee reaching 1% at 40.5 mV on both sides, low power
* 12.5 V/V reaching 1% at 20.5 mV

vdiff diff 0 0
bfp outp 0 v = 0.6 + 5*(v(diff) - 2.0322*v(diff)^3)
bfn outn 0 v = 0.6 - 5*(v(diff) - 2.0322*v(diff)^3)
blp outp_lp 0 v = 0.6 + 6.25*(v(diff) - 7.932*v(diff)^3)
bln outn_lp 0 v = 0.6 - 6.25*(v(diff) - 7.932*v(diff)^3)
