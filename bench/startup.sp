bias start-up from zero under a 10 us supply ramp

* supplies ramp together from 0 V
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vddd})

* bias at full rate (lpb high follows vddd)
xbias ib_pix ib_cbia ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_fs ib_dac ib_cm vddd vdda 0 bias

* consumers' input diodes, each behind an ammeter
* pixref: 8u/8u on 40 kOhm; first stage: its ib_fs, ib_dac and ib_cm diodes; CBIA and buffers 2u/2u
vmpix vdda spix 0
xrpix spix dpix 0 rhigh w=1u l=29u b=0
xppix ib_pix ib_pix dpix vdda sg13_lv_pmos w=8u l=8u ng=1
vmcb vdda scb 0
xpcb ib_cbia ib_cbia scb vdda sg13_lv_pmos w=2u l=2u ng=1
xpb0 ib_buf0 ib_buf0 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xpb1 ib_buf1 ib_buf1 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xpb2 ib_buf2 ib_buf2 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xpb3 ib_buf3 ib_buf3 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xpfs ib_fs ib_fs vdda vdda sg13_lv_pmos w=2u l=2u ng=1 m=4
vmdac vdda sdac 0
xpdac ib_dac ib_dac sdac vdda sg13_lv_pmos w=0.5u l=20u ng=1 m=5
xpcm ib_cm ib_cm vdda vdda sg13_lv_pmos w=2u l=4u ng=1

.control
tran 20n 30u

* end values, then the last upward crossing of 90 % of each
meas tran ipix_end find i(vmpix) at=29.9u
meas tran idac_end find i(vmdac) at=29.9u
let core_end_ua = ipix_end*1e6
let ptat_end_ua = idac_end*1e6
let th_core = 0.9*ipix_end
let th_ptat = 0.9*idac_end
meas tran t_core when i(vmpix)=$&th_core rise=last
meas tran t_ptat when i(vmdac)=$&th_ptat rise=last

* A core that stays off ends near zero and would still cross 90 % of that, so such a run
* reports 1000 us and fails.
let start_us = 1e6*t_core
if t_ptat > t_core
  let start_us = 1e6*t_ptat
end
if ipix_end < 0.5u
  let start_us = 1000
end
if idac_end < 0.1u
  let start_us = 1000
end
echo "core_end_ua = $&core_end_ua"
echo "ptat_end_ua = $&ptat_end_ua"
echo "start_us = $&start_us"

* CPU of this run, for the budget of the sign-off
rusage time
.endc

.end
