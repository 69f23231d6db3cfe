* tone measure without its input vector, which must fail
vtest a 0 dc 0 sin(0 3m 1meg)
rload a 0 1meg
.tran 1n 6u 0 2n
.control
run
let tone_freq = 1meg
let tone_from = 2u
let tone_to = 5u
.include ../../bench/measure/tone.ctl
echo tone_amp = $&tone_amp
.endc
.end
