* settle measure without its input vector, which must fail
bexp out 0 v = {(time > 1u) ? 0.5 : 0.2}
rload out 0 1meg
.tran 1n 3u
.control
run
let t_select = 1u
let final_from = 2.5u
let final_to = 3u
.include ../../bench/measure/settle.ctl
echo settle_ns = $&settle_ns
.endc
.end
