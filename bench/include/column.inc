* half column: three sites on 4 mm of Metal3 wire, and 197 idle sites lumped into one instance
* node 5 is the far end

* sites, site 0 at the far end of the column
xsite0 ea0 eb0 col_a5 col_b5 dum5 sel0 pre0 lpb phi1_5 phi1b_5 phi2_5 phi2b_5 vref vdda 0 site
xsite1 ea1 eb1 col_a3 col_b3 dum3 sel1 pre1 lpb phi1_3 phi1b_3 phi2_3 phi2b_3 vref vdda 0 site
xsite2 ea2 eb2 col_a1 col_b1 dum1 sel2 pre2 lpb phi1_1 phi1b_1 phi2_1 phi2b_1 vref vdda 0 site

* idle sites, never selected; their gates sit on electrodes of their own
xidle eai ebi col_a3 col_b3 dum3 0 0 lpb phi1_3 phi1b_3 phi2_3 phi2b_3 vref vdda 0 site m=197
ceai eai cleft_idle {197*106p}
cebi ebi cleft_idle {197*106p}
rsealidle cleft_idle 0 {rseal/197} noisy={seal_noisy}

* column wires: five sections of 800 um, 600 Ohm and 200 fF each
xwa col_a col_a1 col_a2 col_a3 col_a4 col_a5 column_wire
xwb col_b col_b1 col_b2 col_b3 col_b4 col_b5 column_wire
xwd dum dum1 dum2 dum3 dum4 dum5 column_wire

* SC phase lines, driven at node 0
* Each is 2 um of Metal3 at 0.5 um spacing, so that the far-end pulses reach the supply within their
* 25 ns phase. 45 Ohm is 400 squares at the kit's high-end 103 mOhm/sq with the vias, and 300 fF is
* the area, fringe and sidewall of the kit's extraction rules (about 200 fF) with the crossings,
* rounded up.
xwphi1 phi1_0 phi1_1 phi1_2 phi1_3 phi1_4 phi1_5 column_wire rsec=45 csec=300f
xwphi1b phi1b_0 phi1b_1 phi1b_2 phi1b_3 phi1b_4 phi1b_5 column_wire rsec=45 csec=300f
xwphi2 phi2_0 phi2_1 phi2_2 phi2_3 phi2_4 phi2_5 column_wire rsec=45 csec=300f
xwphi2b phi2b_0 phi2b_1 phi2b_2 phi2b_3 phi2b_4 phi2b_5 column_wire rsec=45 csec=300f

.subckt column_wire n0 n1 n2 n3 n4 n5 rsec=600 csec=200f
xr1 n0 n1 Rparasitic r={rsec}
xr2 n1 n2 Rparasitic r={rsec}
xr3 n2 n3 Rparasitic r={rsec}
xr4 n3 n4 Rparasitic r={rsec}
xr5 n4 n5 Rparasitic r={rsec}
xc1 n1 0 cparasitic c={csec}
xc2 n2 0 cparasitic c={csec}
xc3 n3 0 cparasitic c={csec}
xc4 n4 0 cparasitic c={csec}
xc5 n5 0 cparasitic c={csec}
.ends column_wire
