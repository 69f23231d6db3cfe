* scan: whole channel at full rate, calibration, then frames with a 2 mV step on site 0 electrode A

.include ../spice/channel.spice
.include include/interface.inc
.include include/column.inc
.include include/logic.inc
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl_sim.vvp"]
.include include/adc.inc

* Slot k starts at 100 ns + k x 500 ns. Calibration takes slots 3 to 17, so the first trimmed frame
* (sites 0, 1, 2) is slots 18 to 20 and ready rises at slot 19.
.param slot=500n
.param t_run=9.1u
* Site 0's step comes 150 ns into site 2's slot of the first trimmed frame, after the pre-selection
* kick is read and while site 1's sample of that frame is held, so neither site 0's nor site 1's
* samples of that frame see its edge.
* Site 1 has no step of its own, so its change from the first to the second trimmed frame is what
* site 0's step puts into it. With a -1 mV step of its own, site 1's sample moved by 0.9 mV to 2.0 mV
* between those frames when site 0 had no step at all, which the crosstalk figure took for 0.5 % to
* 1 % (paired scan runs outside the sign-off, commit cf9601f).
.param step_time1={t_run-10n} step_time2={t_run-10n} step_time0={t_run+2*slot+150n}
.param step0=2m step1=0 step2=1m
* clock stopped 262.5 ns into site 0's slot of the third frame, in a low phase of clk
.param t_stop={t_run+6*slot+262.5n}

.csparam vdd={vdd}
.csparam half_vddd={0.5*vddd}
.csparam slot={slot}
.csparam t_run={t_run}
.csparam t_stop={t_stop}
.csparam step0={step0}
.csparam final_wait=2.5u
.csparam ready_rise=1

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
.include include/clock.inc
vlp lp 0 dc 0
vcal cal 0 dc 0

xch col_a col_b dum vref outp outn q lpb t0 t0b t1 t1b r0 r0b r1 r1b strobe
+ d0 d1 d2 d3 d4 dh vdda 0 channel

.tran 1n {t_stop+2.5u} 0 5n
.save v(outp) v(outn) v(ready) v(sel0) v(pre0) v(t0) v(ea0) v(eb0) i(vdda)
+ v(xch.out_a) v(xch.out_b) v(xch.xsample_p.c0) v(xch.xsample_p.c1) v(xch.xsample_n.c0) v(xch.xsample_n.c1)
+ v(vref) v(d0) v(d1) v(d2) v(d3) v(d4)

.control
run
.include measure/scan.ctl

* CPU of this run, for the budget of the sign-off
rusage time
.endc

.end
