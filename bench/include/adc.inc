* ADC input model on each output pin: 50 fF behind a sampling switch, sampled late in every slot

.param slot=500n
vadc_clk adc_clk 0 dc 0 pulse(0 {vddd} {0.3*slot} 100p 100p {0.5*slot} {slot})
vadc_clkb adc_clkb 0 dc 0 pulse({vddd} 0 {0.3*slot} 100p 100p {0.5*slot} {slot})
xadcp outp adc_p adc_clk adc_clkb vdda adc_input
xadcn outn adc_n adc_clk adc_clkb vdda adc_input

.subckt adc_input in hold clk clkb vdda
xmn in clk hold 0 sg13_lv_nmos w=1u l=0.13u
xmp in clkb hold vdda sg13_lv_pmos w=2u l=0.13u
xc hold 0 cap_cmim w=5.77u l=5.77u
.ends adc_input
