* ctrl in co-simulation, with its input bridges and standard-cell output drivers on vddd

* port bridges
aports [clk rst_n lp cal q] [dclk drst_n dlp dcal dq] port_bridge
.model port_bridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=20p fall_delay=20p

* sequencer with three site outputs; each deck names the compiled logic in its ctrl_model
actrl [dclk drst_n dlp dcal dq]
+ [dsel2_reg dsel1_reg dsel0_reg dpre2_reg dpre1_reg dpre0_reg dlpb_reg dphi1_reg dphi1b_reg dphi2_reg dphi2b_reg
+  dt0_reg dt0b_reg dt1_reg dt1b_reg dr0_reg dr0b_reg dr1_reg dr1b_reg dstrobe_reg dd4_reg dd3_reg dd2_reg dd1_reg
+  dd0_reg ddh_reg dready_reg] ctrl_model

* reset levels at the operating point
* d_cosim runs Icarus only once time advances, so every ctrl output reads 0 at the operating point
* and the channel would solve it with no site selected, in low power and with floating samplers.
* A power-on pulse, high until 1 ns, ORs in the outputs that ctrl resets high.
vpor por 0 dc {vddd} pwl(0 {vddd} 1n {vddd} 1.1n 0)
apor [por] [dpor] port_bridge
areset_sel0 [dsel0_reg dpor] dsel0 power_on
areset_pre1 [dpre1_reg dpor] dpre1 power_on
areset_lpb [dlpb_reg dpor] dlpb power_on
areset_phi1 [dphi1_reg dpor] dphi1 power_on
areset_phi2 [dphi2_reg dpor] dphi2 power_on
areset_t0 [dt0_reg dpor] dt0 power_on
areset_t1 [dt1_reg dpor] dt1 power_on
areset_r0 [dr0_reg dpor] dr0 power_on
areset_r1b [dr1b_reg dpor] dr1b power_on
areset_d4 [dd4_reg dpor] dd4 power_on
.model power_on d_or rise_delay=1p fall_delay=1p

* A digital buffer on each of the other outputs ahead of its bridge cut the transient's time points by
* about a tenth (scan at typical, 3 us).
ahold_sel2 dsel2_reg dsel2 output_hold
ahold_sel1 dsel1_reg dsel1 output_hold
ahold_pre2 dpre2_reg dpre2 output_hold
ahold_pre0 dpre0_reg dpre0 output_hold
ahold_phi1b dphi1b_reg dphi1b output_hold
ahold_phi2b dphi2b_reg dphi2b output_hold
ahold_t0b dt0b_reg dt0b output_hold
ahold_t1b dt1b_reg dt1b output_hold
ahold_r0b dr0b_reg dr0b output_hold
ahold_r1 dr1_reg dr1 output_hold
ahold_strobe dstrobe_reg dstrobe output_hold
ahold_d3 dd3_reg dd3 output_hold
ahold_d2 dd2_reg dd2 output_hold
ahold_d1 dd1_reg dd1 output_hold
ahold_d0 dd0_reg dd0 output_hold
ahold_dh ddh_reg ddh output_hold
ahold_ready dready_reg dready output_hold
.model output_hold d_buffer rise_delay=1p fall_delay=1p

* Source stepping reaches the channel's working point at every corner, where the direct iteration and
* gmin stepping fail after about a minute each, so the operating point starts with it.
.options noopiter gminsteps=0

* register outputs; the flip-flop edge stands for the clock-to-output transition
alogic [dsel2 dsel1 dsel0 dpre2 dpre1 dpre0 dlpb dphi1 dphi1b dphi2 dphi2b
+  dt0 dt0b dt1 dt1b dr0 dr0b dr1 dr1b dstrobe dd4 dd3 dd2 dd1 dd0 ddh dready]
+ [qsel2 qsel1 qsel0 qpre2 qpre1 qpre0 qlpb qphi1 qphi1b qphi2 qphi2b
+  qt0 qt0b qt1 qt1b qr0 qr0b qr1 qr1b qstrobe qd4 qd3 qd2 qd1 qd0 qdh qready] logic_bridge
.model logic_bridge dac_bridge out_low=0 out_high={vddd} t_rise=80p t_fall=80p

* row drivers
xdsel2 sel2 qsel2 vddd 0 sg13g2_buf_2
xdsel1 sel1 qsel1 vddd 0 sg13g2_buf_2
xdsel0 sel0 qsel0 vddd 0 sg13g2_buf_2
xdpre2 pre2 qpre2 vddd 0 sg13g2_buf_2
xdpre1 pre1 qpre1 vddd 0 sg13g2_buf_2
xdpre0 pre0 qpre0 vddd 0 sg13g2_buf_2

* column-wide lines, each loads every site of the half column
xdlpb lpb qlpb vddd 0 sg13g2_buf_16
* The SC phase lines are inverted from the opposite register, so with every bridge low at the
* operating point the NMOS half of each SC switch is on and the gates sit at vref.
xdphi1 phi1_0 qphi1b vddd 0 sg13g2_inv_16
xdphi1b phi1b_0 qphi1 vddd 0 sg13g2_inv_16
xdphi2 phi2_0 qphi2b vddd 0 sg13g2_inv_16
xdphi2b phi2b_0 qphi2 vddd 0 sg13g2_inv_16

* sampler, comparator and DAC lines
xdt0 t0 qt0 vddd 0 sg13g2_buf_2
xdt0b t0b qt0b vddd 0 sg13g2_buf_2
xdt1 t1 qt1 vddd 0 sg13g2_buf_2
xdt1b t1b qt1b vddd 0 sg13g2_buf_2
xdr0 r0 qr0 vddd 0 sg13g2_buf_2
xdr0b r0b qr0b vddd 0 sg13g2_buf_2
xdr1 r1 qr1 vddd 0 sg13g2_buf_2
xdr1b r1b qr1b vddd 0 sg13g2_buf_2
xdstrobe strobe qstrobe vddd 0 sg13g2_buf_2
xdd4 d4 qd4 vddd 0 sg13g2_buf_2
xdd3 d3 qd3 vddd 0 sg13g2_buf_2
xdd2 d2 qd2 vddd 0 sg13g2_buf_2
xdd1 d1 qd1 vddd 0 sg13g2_buf_2
xdd0 d0 qd0 vddd 0 sg13g2_buf_2
xddh dh qdh vddd 0 sg13g2_buf_2
xdready ready qready vddd 0 sg13g2_buf_2
