* first-stage bias currents: the bias block's sinks at the front end's operating point, both modes
* Run from tests/cases with a corner's model, .temp and vdd lines ahead of it, as make range does.
.include ../../spice/bias.spice
.include ../../spice/pixref.spice
.include ../../spice/site.spice
.include ../../spice/first_stage.spice
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
.subckt chain lpb vdda vddd
vpix ib_pix ib_pix_b 0
vcb ib_cbia ib_cbia_b 0
xbias ib_pix_b ib_cbia_b ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_fs_b ib_dac_b ib_cm_b lpb vdda 0 bias
xref vref ib_pix vdda 0 pixref
xlcb ib_cbia ib_cbia vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlb0 ib_buf0 ib_buf0 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlb1 ib_buf1 ib_buf1 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlb2 ib_buf2 ib_buf2 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
xlb3 ib_buf3 ib_buf3 vdda vdda sg13_lv_pmos w=2u l=2u ng=1
vfs ib_fs ib_fs_b 0
vdac ib_dac ib_dac_b 0
vcm ib_cm ib_cm_b 0
xsite ea eb col_a col_b dum vddd 0 lpb vddd 0 vddd 0 vref vdda 0 site
xpre pa pb dum dum dum 0 vddd lpb vddd 0 vddd 0 vref vdda 0 site
rea ea vref 1
reb eb vref 1
rpa pa vref 1
rpb pb vref 1
xfs col_a col_b dum out_a out_b 0 0 0 0 vddd 0 lpb ib_fs ib_dac ib_cm vdda 0 first_stage
.ends
xfull vddd vdda vddd chain
xlow 0 vdda vddd chain
.control
op
print i(v.xfull.vpix) i(v.xfull.vcb) v(xfull.vref)
print v(xfull.col_a) v(xfull.out_a) v(xfull.out_b) v(xfull.xfs.vbl) i(v.xfull.vfs) i(v.xfull.vdac) i(v.xfull.vcm)
print i(v.xlow.vpix) i(v.xlow.vcb) v(xlow.vref)
print v(xlow.col_a) v(xlow.out_a) v(xlow.out_b) v(xlow.xfs.vbl) i(v.xlow.vfs) i(v.xlow.vdac) i(v.xlow.vcm)
.endc
.end
