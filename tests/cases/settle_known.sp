* settle measure on a known first-order step: 100 ns time constant, 1% after 460.5 ns
.param tau=100n
vstep in 0 dc 0 pwl(0 0 1u 0 1.0001u 1)
* behavioural test signal, the known answer
bexp out 0 v = {(time > 1u) ? (0.2 + 0.3*(1 - exp(-(time - 1u)/tau))) : 0.2}
rload out 0 1meg
.tran 1n 4u
.control
run
let track = v(out)
let t_select = 1u
let final_from = 3.5u
let final_to = 4u
.include ../../bench/measure/settle.ctl
echo settle_ns = $&settle_ns
echo step_mv = $&step_mv
.endc
.end
