* settle measure on a known falling step: -300 mV with a 50 ns time constant, 1% after 230.3 ns
bexp out 0 v = {(time > 1u) ? (0.5 - 0.3*(1 - exp(-(time - 1u)/50n))) : 0.5}
rload out 0 1meg
.tran 1n 3u
.control
run
let track = v(out)
let t_select = 1u
let final_from = 2.5u
let final_to = 3u
.include ../../bench/measure/settle.ctl
echo settle_ns = $&settle_ns
echo step_mv = $&step_mv
.endc
.end
