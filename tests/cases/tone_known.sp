* tone measure on a known signal: 3 mV at 1 MHz with a 45 degree phase, on a 0.6 V offset, plus 2 mV at 10 MHz
vtest a 0 dc 0 sin(0.6 3m 1meg 0 0 45)
vclock b a dc 0 sin(0 2m 10meg)
rload b 0 1meg
.tran 1n 6u 0 2n
.control
run
let signal = v(b)
let tone_freq = 1meg
let tone_from = 2u
let tone_to = 5u
.include ../../bench/measure/tone.ctl
let tone_mv = tone_amp*1e3
echo tone_mv = $&tone_mv
.endc
.end
