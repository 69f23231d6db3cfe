* amplitude of the tone_freq component of the vector signal over tone_from to tone_to (whole periods)
* out: tone_amp
let tone_in_phase = signal*sin(2*pi*tone_freq*time)
let tone_quadrature = signal*cos(2*pi*tone_freq*time)
meas tran tone_sum_i integ tone_in_phase from=$&tone_from to=$&tone_to
meas tran tone_sum_q integ tone_quadrature from=$&tone_from to=$&tone_to
let tone_amp = 2*sqrt(tone_sum_i^2 + tone_sum_q^2)/(tone_to - tone_from)
