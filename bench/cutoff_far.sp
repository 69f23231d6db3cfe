Limscan cutoff_far: switched-capacitor resistors of two sites at the far end of the SC phase lines
.param dv=3m ce=106p tstart=500n tstop=1500n
.param rseal=1e6 seal_noisy=0

.include include/column.inc

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* reference level from the bias block and pixref, one vref node for every site
xbias ib vdda vdda vdda vdda vdda vdda vdda vdda on vdda 0 bias
xref vref ib vdda 0 pixref

* The held gates follow vref through a 1 ms filter, so that they carry its mean and not the
* ripple that the switching of 201 sites puts on it.
rvref_f vref vref_f 10meg
cvref_f vref_f 0 100p

* ctrl's phase registers, 80 ps edges as its output bridges have, into the line drivers of logic.inc
* They start in ctrl's reset state, both phases closed, so that every gate begins at vref, and
* the phases run from 12.5 ns.
vq1 qphi1 q1_run pwl(0 {vddd} 12.5n {vddd} 12.58n 0)
vq1_run q1_run 0 pulse(0 {vddd} 62.5n 80p 80p 24.92n 100n)
vq1b qphi1b q1b_run pwl(0 {-vddd} 12.5n {-vddd} 12.58n 0)
vq1b_run q1b_run 0 pulse({vddd} 0 62.5n 80p 80p 24.92n 100n)
vq2 qphi2 q2_run pwl(0 {vddd} 37.5n {vddd} 37.58n 0)
vq2_run q2_run 0 pulse(0 {vddd} 112.5n 80p 80p 24.92n 100n)
vq2b qphi2b q2b_run pwl(0 {-vddd} 37.5n {-vddd} 37.58n 0)
vq2b_run q2b_run 0 pulse({vddd} 0 112.5n 80p 80p 24.92n 100n)
xdphi1 phi1_0 qphi1b vddd 0 sg13g2_inv_16
xdphi1b phi1b_0 qphi1 vddd 0 sg13g2_inv_16
xdphi2 phi2_0 qphi2b vddd 0 sg13g2_inv_16
xdphi2b phi2b_0 qphi2 vddd 0 sg13g2_inv_16

* far-end sites pre-selected onto the dummy line, site 1 selected, full rate
vhigh high 0 {vddd}
xd_sel0 sel0 0 vddd 0 sg13g2_buf_2
xd_pre0 pre0 high vddd 0 sg13g2_buf_2
xd_sel1 sel1 high vddd 0 sg13g2_buf_2
xd_pre1 pre1 0 vddd 0 sg13g2_buf_2
xd_sel2 sel2 0 vddd 0 sg13g2_buf_2
xd_pre2 pre2 0 vddd 0 sg13g2_buf_2
xd_lpb lpb high vddd 0 sg13g2_buf_16
vcol_a col_a 0 0.4
vcol_b col_b 0 0.4
vdum dum 0 0.4

* site 0 and one more site beside it at the far end, gates held dv above and below vref
xfar ean ebn col_a5 col_b5 dum5 sel0 pre0 lpb phi1_5 phi1b_5 phi2_5 phi2b_5 vref vdda 0 site
eup up 0 vref_f 0 1
edn dn 0 vref_f 0 1
vap ea0 up {dv}
vbp eb0 up {dv}
van ean dn {-dv}
vbn ebn dn {-dv}

* the other sites' gates at vref
vga1 ea1 vref_f 0
vgb1 eb1 vref_f 0
vga2 ea2 vref_f 0
vgb2 eb2 vref_f 0

.include include/sc_charge.inc

.ic v(qap)=0 v(qan)=0 v(qbp)=0 v(qbn)=0
.tran 200p {tstop+20n} 0 200p
.save v(qap) v(qan) v(qbp) v(qbn) v(vref) v(vref_f) v(phi1_5) v(phi2_5) v(phi1_0)

* far-end phase pulse heights, for the datasheet
.meas tran phi1_far_max max v(phi1_5) from={tstart} to={tstop}
.meas tran phi2_far_max max v(phi2_5) from={tstart} to={tstop}

.end
