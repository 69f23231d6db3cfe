* scan_lp: calibration at full rate, lp raised in mid-run, recalibration in low-power mode, then frames
* with a 2 mV step on site 0 electrode A

.include ../spice/channel.spice
.include include/interface.inc
.include include/column.inc
.include include/logic.inc
.include include/adc.inc

* lp rises at 300 ns, during the first full-rate frame (slots of 500 ns from 100 ns), and takes effect
* at its end (1.6 us), with 2 us slots. The fast settle ends at 2.9 us and calibration takes the five
* frames from 7.6 us, so the first trimmed low-power frame starts at 37.6 us and ready rises at 39.6 us.
.param slot=2u
.param t_full=1u
.param t_lp=300n
.param t_run=37.6u
.param step_time1={t_run-10n} step_time2={t_run-10n} step_time0={t_run+slot+100n}
.param step0=2m step1=-1m step2=1m
* clock stopped 1.07 us into site 0's slot of the third frame, in a low phase of clk
.param t_stop={t_run+6*slot+1.07u}

.csparam vdd={vdd}
.csparam half_vddd={0.5*vddd}
.csparam slot={slot}
.csparam t_run={t_run}
.csparam t_stop={t_stop}
.csparam step0={step0}
.csparam final_wait=6u
.csparam ready_rise=1
.csparam t_full={t_full}
.csparam t_lp={t_lp}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vclk_run clk_run 0 dc 0 pulse(0 {vddd} 0 100p 100p 12.4n 25n)
vclk_stop clk clk_run dc 0 pwl(0 0 {t_stop} 0 {t_stop+100p} {-vddd})
vrst rst_n 0 dc 0 pwl(0 0 110n 0 110.1n {vddd})
vlp lp 0 dc 0 pwl(0 0 {t_lp} 0 {t_lp+200p} {vddd})
vcal cal 0 dc 0

xch col_a col_b dum vref outp outn q lpb t0 t0b t1 t1b r0 r0b r1 r1b strobe
+ d0 d1 d2 d3 d4 dh vdda 0 channel

.tran 1n {t_stop+6u}
.save v(outp) v(outn) v(ready) v(sel0) v(pre0) v(t0) v(ea0) v(eb0) i(vdda)
+ v(xch.out_a) v(xch.out_b) v(xch.xsample_p.c0) v(xch.xsample_p.c1) v(xch.xsample_n.c0) v(xch.xsample_n.c1)
+ v(vref) v(d0) v(d1) v(d2) v(d3) v(d4)

.control
run
.include measure/scan.ctl

* vref must not move with the mode
let to = t_full + 500n
meas tran vref_full_v avg v(vref) from=$&t_full to=$&to
let vref_before_mv = vref_full_v*1e3
let vref_after_mv = vref_v*1e3
echo vref_before_mv = $&vref_before_mv
echo vref_after_mv = $&vref_after_mv
.endc

.end
