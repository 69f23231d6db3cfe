* trapezoid integral of a noise density over a band, checked against a total from elsewhere
* in: noise_spectrum (V/rtHz on the plot's frequency scale), noise_from, noise_to, noise_total,
* noise_tolerance (largest relative difference of the two rms values)
* out: band_rms, band_ratio (band_rms over noise_total)

* intervals that lie inside the band
let band_points = length(frequency)
let band_last = band_points - 1
let band_penult = band_points - 2
let band_upper = frequency[1,$&band_last]
let band_lower = frequency[0,$&band_penult]
let band_inside = (band_lower ge noise_from) and (band_upper le noise_to)

* An interval's density is the mean of its two ends' powers.
let band_power = noise_spectrum^2
let band_power_upper = band_power[1,$&band_last]
let band_power_lower = band_power[0,$&band_penult]
let band_slices = band_inside*(band_upper - band_lower)*(band_power_upper + band_power_lower)/2
let band_rms = sqrt(mean(band_slices)*length(band_slices))

* A band that the sweep does not span to within one interval at each end measures nothing.
let band_covered = (frequency[0] le noise_from*1.13) and (frequency[$&band_last] ge noise_to/1.13)
let band_ratio = band_rms/noise_total
if band_covered eq 0
  echo error: the sweep does not span the noise band
  let band_ratio = 0
end
if abs(band_ratio - 1) gt noise_tolerance
  echo error: the band integral of the spectrum, $&band_rms V, differs from the total $&noise_total V
end
