* a sweep that starts a decade above the band, which must fail
vin in 0 dc 0 ac 1
r1 in out 10k
r2 out 0 10k
.noise v(out) vin dec 20 10k 2meg 1
.control
run
setplot noise2
let total = inoise_total
setplot noise1
let noise_spectrum = inoise_spectrum
let noise_from = 1k
let noise_to = 2meg
let noise_total = noise2.total
let noise_tolerance = 0.01
.include ../../bench/measure/noise_band.ctl
let band_uvrms = band_rms*1e6
echo band_uvrms = $&band_uvrms
echo band_ratio = $&band_ratio
.endc
.end
