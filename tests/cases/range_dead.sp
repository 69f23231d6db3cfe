* range_dead: full rate pins stuck at their level, no gain to judge

vdiff diff 0 0
rfp outp 0 1k
ifp 0 outp 0.6m
rfn outn 0 1k
ifn 0 outn 0.6m
blp outp_lp 0 v = 0.6 + 5*v(diff)
bln outn_lp 0 v = 0.6 - 5*v(diff)
