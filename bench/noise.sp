* noise: input-referred circuit noise of the channel, 1 kHz to 2 MHz, site 0 selected and tracking

.include ../spice/channel.spice
.include include/interface.inc
.include include/column.inc
.include include/adc.inc

* This is a .noise estimate of a clocked circuit. The SC resistors are held open and stand in as
* their equivalent resistors 1/(f C), which carry the same 4kT/R below f_clk/2; the seals are noiseless.
.param seal_noisy=0
.param r_sc_a={1/(10meg*20f)} r_sc_b={1/(10meg*400f)}
r_sc_a0 ea0 vref {r_sc_a}
r_sc_b0 eb0 vref {r_sc_b}
r_sc_a1 ea1 vref {r_sc_a}
r_sc_b1 eb1 vref {r_sc_b}
r_sc_a2 ea2 vref {r_sc_a}
r_sc_b2 eb2 vref {r_sc_b}
r_sc_ai eai vref {r_sc_a/197}
r_sc_bi ebi vref {r_sc_b/197}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

.include include/static_logic.inc
* capacitor 0 tracking
xd_t0 t0 high vddd 0 sg13g2_buf_2
xd_t0b t0b 0 vddd 0 sg13g2_buf_2
xd_t1 t1 0 vddd 0 sg13g2_buf_2
xd_t1b t1b high vddd 0 sg13g2_buf_2
xd_r0 r0 0 vddd 0 sg13g2_buf_2
xd_r0b r0b high vddd 0 sg13g2_buf_2
xd_r1 r1 high vddd 0 sg13g2_buf_2
xd_r1b r1b 0 vddd 0 sg13g2_buf_2

xch col_a col_b dum vref outp outn q lpb t0 t0b t1 t1b r0 r0b r1 r1b strobe
+ d0 d1 d2 d3 d4 dh vdda 0 channel

* signal source of site 0 electrode A as the input
.param sig_ac=1
.options noiseshare
.noise v(xch.s_p,xch.s_n) vsig0 dec 20 1k 2meg 1

.control
run

* ngspice's total, checked against the band integral of the input-referred spectrum
setplot noise2
let vin_total = inoise_total
* every device's integrated share, input-referred, kept beside the run's log
print all > noise_shares.txt
setplot noise1
let noise_spectrum = inoise_spectrum
let noise_from = 1k
let noise_to = 2meg
let noise_total = noise2.vin_total
let noise_tolerance = 0.02
.include measure/noise_band.ctl
let band_uvrms = band_rms*1e6
echo band_uvrms = $&band_uvrms
echo band_ratio = $&band_ratio

* The figure is printed only when the two agree.
if abs(band_ratio - 1) le noise_tolerance
  let vin_uvrms = noise_total*1e6
  echo vin_uvrms = $&vin_uvrms
end

* CPU of this run, for the budget of the sign-off
rusage time
.endc

.end
