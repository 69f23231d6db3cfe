* range_chain: differential range from out_a - out_b to outp - outn, both modes in one DC sweep

.include ../spice/bias.spice
.include ../spice/cbia.spice
.include ../spice/buffer.spice
.include ../spice/sampler.spice

.param vcm=0.25

* one chain from the first-stage outputs to the pins, with its own bias block
* Capacitor 0 tracks and is read at once, so the held path has the settled DC level.
.subckt range_chain sa sb outp outn lpb vdda
xbias ib_pix ib_cbia ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_fs ib_dac ib_cm lpb vdda 0 bias
xlpix ib_pix ib_pix vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlfs ib_fs ib_fs vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xldac ib_dac ib_dac vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlcm ib_cm ib_cm vdda vdda sg13_lv_pmos w=2u l=2u ng=1

* first-stage outputs: 30 kOhm and 500 fF
xra sa out_a 0 rhigh w=1u l=20.2u b=0
xrb sb out_b 0 rhigh w=1u l=20.2u b=0
xca out_a 0 cap_cmim w=18u l=18u
xcb out_b 0 cap_cmim w=18u l=18u

xcbia out_a out_b cb_p cb_n lpb ib_cbia vdda 0 cbia
xbuf_sp cb_p s_p s_p ib_buf0 vdda 0 buffer
xbuf_sn cb_n s_n s_n ib_buf1 vdda 0 buffer
xsample_p s_p h_p vdda 0 0 vdda vdda 0 0 vdda vdda 0 sampler
xsample_n s_n h_n vdda 0 0 vdda vdda 0 0 vdda vdda 0 sampler
xbuf_op h_p outp outp ib_buf2 vdda 0 buffer
xbuf_on h_n outn outn ib_buf3 vdda 0 buffer

* ADC inputs tracking: 50 fF behind the sampling switch
xadcpn outp vdda adc_p 0 sg13_lv_nmos w=1u l=0.13u
xadcpp outp 0 adc_p vdda sg13_lv_pmos w=2u l=0.13u
xadcpc adc_p 0 cap_cmim w=5.77u l=5.77u
xadcnn outn vdda adc_n 0 sg13_lv_nmos w=1u l=0.13u
xadcnp outn 0 adc_n vdda sg13_lv_pmos w=2u l=0.13u
xadcnc adc_n 0 cap_cmim w=5.77u l=5.77u

* wire loads
xw_out_a out_a 0 cparasitic c=20f
xw_out_b out_b 0 cparasitic c=20f
xw_cb_p cb_p 0 cparasitic c=15f
xw_cb_n cb_n 0 cparasitic c=15f
xw_s_p s_p 0 cparasitic c=15f
xw_s_n s_n 0 cparasitic c=15f
xw_h_p h_p 0 cparasitic c=10f
xw_h_n h_n 0 cparasitic c=10f
.ends range_chain

vdda vdda 0 {vdd}
vdiff diff 0 0
ea sa 0 diff 0 0.5
eb sb 0 diff 0 -0.5
vca ca sa {vcm}
vcb cb sb {vcm}
xfull ca cb outp outn vdda vdda range_chain
xlow ca cb outp_lp outn_lp 0 vdda range_chain

.control
dc vdiff -0.08 0.08 0.001
let full = v(outp) - v(outn)
let low = v(outp_lp) - v(outn_lp)
let mid = 80

* range: the widest span about zero in which every 2 mV step has its gain within 1% of the step
* at zero
foreach mode full low
  let out = $mode
  let g0 = (out[mid+1] - out[mid-1])/0.002
  let k = 1
  let inside = 1
  while inside > 0
    if k > 78
      break
    end
    let up = (out[mid+k+1] - out[mid+k-1])/0.002
    let down = (out[mid-k+1] - out[mid-k-1])/0.002
    if abs(up/g0 - 1) >= 0.01
      let inside = 0
    end
    if abs(down/g0 - 1) >= 0.01
      let inside = 0
    end
    if inside > 0
      let k = k + 1
    end
  end
  let range_mv = k - 1
  let g45p = (out[mid+46] - out[mid+44])/0.002
  let g45n = (out[mid-44] - out[mid-46])/0.002
  echo gain_$mode = $&g0
  echo gain_45_$mode = $&g45n $&g45p
  echo range_{$mode}_mv = $&range_mv
end
.endc

.end
