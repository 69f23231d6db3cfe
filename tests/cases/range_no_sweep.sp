* range_no_sweep: the swept source is missing, so the sweep can't run

vin in 0 0
bfp outp 0 v = 0.6 + 5*v(in)
bfn outn 0 v = 0.6 - 5*v(in)
blp outp_lp 0 v = 0.6 + 5*v(in)
bln outn_lp 0 v = 0.6 - 5*v(in)
