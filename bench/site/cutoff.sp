Limscan site cutoff: the drawn site's switched-capacitor resistors with their own switches
.param dv=10m ce=106p tstart=340n tstop=1340n

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* vref as pixref delivers it: 0.33 V, mid-way in its corner range, behind the replica's
* 1/gm and its 65 pF of gate decoupling
vref_src vref_in 0 0.33
rref vref_in vref 15k
cref vref 0 65p

* SC phases, 25 ns pulses every 100 ns through the logic's buffers
* phi2 starts high so the capacitors begin at vref
vp1 p1 0 pulse(0 {vddd} 52n 200p 200p 24.8n 100n)
vp1b p1b 0 pulse({vddd} 0 52n 200p 200p 24.8n 100n)
vp2 p2 0 pulse({vddd} 0 27n 200p 200p 74.8n 100n)
vp2b p2b 0 pulse(0 {vddd} 27n 200p 200p 74.8n 100n)
xb1 phi1 p1 vddd 0 sg13g2_buf_2
xb1b phi1b p1b vddd 0 sg13g2_buf_2
xb2 phi2 p2 vddd 0 sg13g2_buf_2
xb2b phi2b p2b vddd 0 sg13g2_buf_2

* devices pre-selected onto a 0.4 V dummy line, full rate
vhi hi 0 {vddd}
xbon on hi vddd 0 sg13g2_buf_2
xboff off 0 vddd 0 sg13g2_buf_2
vcol col 0 0.4
vdum dum 0 0.4

* electrode sides held dv above and below vref
eup up 0 vref 0 1
edn dn 0 vref 0 1
vap eap up {dv}
vbp ebp up {dv}
van ean dn {-dv}
vbn ebn dn {-dv}
xpos eap ebp col col dum off on on phi1 phi1b phi2 phi2b vref vdda 0 site
xneg ean ebn col col dum off on on phi1 phi1b phi2 phi2b vref vdda 0 site

.include ../include/sc_charge.inc

.ic v(qap)=0 v(qan)=0 v(qbp)=0 v(qbn)=0
.tran 200p 1.4u 0 200p

.end
