* range_inverted: low-power pins swapped, so the chain inverts

vdiff diff 0 0
bfp outp 0 v = 0.6 + 5*v(diff)
bfn outn 0 v = 0.6 - 5*v(diff)
blp outp_lp 0 v = 0.6 - 5*v(diff)
bln outn_lp 0 v = 0.6 + 5*v(diff)
