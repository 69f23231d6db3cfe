* range_first: first-stage differential range against gate offset, path A alone and split

.include ../spice/site.spice
.include ../spice/pixref.spice
.include ../spice/bias.spice
.include ../spice/first_stage.spice
.include ../spice/comparator.spice
.include ../spice/channel.spice
.include include/column.inc

.param rseal=1e6 seal_noisy=0

* gates at vref through the SC resistors' equivalent resistances
* Each selected gate has a source in series that sets its offset. The gates draw no current, so the
* offset lands on the gate whole.
.param r_sc_a={1/(10meg*20f)} r_sc_b={1/(10meg*400f)}
r_sc_a0 ea0 offset_a0 {r_sc_a}
r_sc_b0 eb0 offset_b0 {r_sc_b}
voffset_a offset_a0 vref 0
* B's offset follows A's with gain 0 for path A alone, and alter sets -1 for the split sweep.
eoffset_b offset_b0 vref offset_a0 vref 0
r_sc_a1 ea1 vref {r_sc_a}
r_sc_b1 eb1 vref {r_sc_b}
r_sc_a2 ea2 vref {r_sc_a}
r_sc_b2 eb2 vref {r_sc_b}
r_sc_ai eai vref {r_sc_a/197}
r_sc_bi ebi vref {r_sc_b/197}

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

.include include/static_logic.inc

* front end with the back end's bias sinks returned to vdda
xfront col_a col_b dum vref out_a out_b q lpb strobe d0 d1 d2 d3 d4 dh
+ vdda vdda vdda vdda vdda vdda 0 front_end

.control
save v(offset_a0) v(offset_b0) v(out_a) v(out_b)
set wr_singlescale
set wr_vecnames
let reach_floor = 0.03

* Each transfer is read against the gates' differential offset, A's offset less B's.

* path A alone
dc voffset_a -0.045 0.045 0.0005
let reach_input = v(offset_a0) - v(offset_b0)
let reach_out_a = v(out_a)
let reach_out_b = v(out_b)
.include measure/reach.ctl
let reach_a_up_mv = reach_up*1000
let reach_a_down_mv = reach_down*1000
let slope_a = reach_slope
echo reach_a_up_mv = $&reach_a_up_mv
echo reach_a_down_mv = $&reach_a_down_mv
echo slope_a = $&slope_a
echo reach_a_up_open = $&reach_up_open
echo reach_a_down_open = $&reach_down_open
wrdata transfer_a.txt reach_input reach_out_a reach_out_b

* split, B down by as much as A goes up
alter eoffset_b gain=-1
dc voffset_a -0.03 0.03 0.0005
let reach_input = v(offset_a0) - v(offset_b0)
let reach_out_a = v(out_a)
let reach_out_b = v(out_b)
.include measure/reach.ctl
let reach_split_up_mv = reach_up*1000
let reach_split_down_mv = reach_down*1000
let slope_split = reach_slope
echo reach_split_up_mv = $&reach_split_up_mv
echo reach_split_down_mv = $&reach_split_down_mv
echo slope_split = $&slope_split
echo reach_split_up_open = $&reach_up_open
echo reach_split_down_open = $&reach_down_open
wrdata transfer_split.txt reach_input reach_out_a reach_out_b
.endc

.end
