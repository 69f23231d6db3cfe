* reach_inverted: outputs swapped, so the transfer falls and must fail

* The default tolerances leave the outputs up to 0.1 mV off their formulas, enough to move a fold.
.options reltol=1e-9 vntol=1e-12 abstol=1e-15
vin in 0 0
ba out_a 0 v = 0.2 - 4.5*v(in)
bb out_b 0 v = 0.2 + 4.5*v(in)

.control
dc vin -0.045 0.045 0.0005
let reach_input = v(in)
let reach_out_a = v(out_a)
let reach_out_b = v(out_b)
let reach_floor = 0.03
.include ../../bench/measure/reach.ctl
let reach_up_mv = reach_up*1000
let reach_down_mv = reach_down*1000
echo reach_up_mv = $&reach_up_mv
echo reach_down_mv = $&reach_down_mv
echo reach_slope = $&reach_slope
echo reach_up_open = $&reach_up_open
echo reach_down_open = $&reach_down_open
.endc

.end
