* Limscan half-column channel: column blocks between the sites and the output pins

* Front end: the references, the first stage with its trim DAC and the comparator that reads it.
* The bias currents of the back end leave as ports. The trim bench runs this level alone, with those
* sinks returned to vdda, since nothing behind the first-stage outputs takes part in a trim decision.
.subckt front_end col_a col_b dum vref out_a out_b q lpb strobe d0 d1 d2 d3 d4 dh
+ ib_cbia ib_buf0 ib_buf1 ib_buf2 ib_buf3 vdda vss

* references
xbias ib_pix ib_cbia ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_fs ib_dac ib_cm lpb vdda vss bias
xpixref vref ib_pix vdda vss pixref

* current-mode first stage, both paths, with the trim DAC
xfirst col_a col_b dum out_a out_b d0 d1 d2 d3 d4 dh lpb ib_fs ib_dac ib_cm vdda vss first_stage
xcomparator out_a out_b strobe q vdda vss comparator

* estimated wire loads
xw_out_a out_a vss cparasitic c=20f
xw_out_b out_b vss cparasitic c=20f
xw_vref vref vss cparasitic c=200f

.ends front_end

.subckt channel col_a col_b dum vref outp outn q lpb t0 t0b t1 t1b r0 r0b r1 r1b strobe
+ d0 d1 d2 d3 d4 dh vdda vss

xfront col_a col_b dum vref out_a out_b q lpb strobe d0 d1 d2 d3 d4 dh
+ ib_cbia ib_buf0 ib_buf1 ib_buf2 ib_buf3 vdda vss front_end

* subtraction
xcbia out_a out_b cb_p cb_n lpb ib_cbia vdda vss cbia

* sampling buffers, ping-pong capacitors and output followers
xbuf_sp cb_p s_p s_p ib_buf0 vdda vss buffer
xbuf_sn cb_n s_n s_n ib_buf1 vdda vss buffer
xsample_p s_p outp t0 t0b t1 t1b r0 r0b r1 r1b ib_buf2 vdda vss sampler
xsample_n s_n outn t0 t0b t1 t1b r0 r0b r1 r1b ib_buf3 vdda vss sampler

* estimated wire loads
xw_cb_p cb_p vss cparasitic c=15f
xw_cb_n cb_n vss cparasitic c=15f
xw_s_p s_p vss cparasitic c=15f
xw_s_n s_n vss cparasitic c=15f
xw_outp outp vss cparasitic c=10f
xw_outn outn vss cparasitic c=10f

.ends channel
