* one-pole spectrum of known integral against its closed form
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.ac dec 20 1k 2meg
.control
run
* 10 nV/rtHz over a 159 kHz pole: integral 1e-16 fc (atan(f2/fc) - atan(f1/fc))
let noise_spectrum = 1e-8*mag(v(out))
let noise_from = 1k
let noise_to = 2meg
let fc = 1/(2*pi*1k*1n)
let noise_total = sqrt(1e-16*fc*(atan(frequency[length(frequency)-1]/fc) - atan(1k/fc)))
let noise_tolerance = 0.01
.include ../../bench/measure/noise_band.ctl
let band_uvrms = band_rms*1e6
let total_uvrms = noise_total*1e6
echo band_uvrms = $&band_uvrms
echo total_uvrms = $&total_uvrms
echo band_ratio = $&band_ratio
.endc
.end
