* ctrl's clock and reset
* The clock is a sine crossing mid-supply 50 ps after each period starts. It reaches only ctrl's port
* bridge, and a pulse source's corners cost about ten time points at every edge. It stops at t_stop.

vclk_run clk_run 0 dc 0 sin({vddd/2} {vddd/2} 40meg 0 0 -0.72)
vclk_stop clk clk_run dc 0 pwl(0 0 {t_stop} 0 {t_stop+100p} {-vddd})
vrst rst_n 0 dc 0 pwl(0 0 110n 0 110.1n {vddd})
