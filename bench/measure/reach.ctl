* reach of a rising differential transfer out_a - out_b on each side of its zero input
* in: reach_input (the swept input, rising through zero), reach_out_a, reach_out_b, reach_floor (the
* lowest level either output may take)
* out: reach_up, reach_down (the largest out_a - out_b and b - a that the transfer reaches while it
* still rises and both outputs stay on or above the floor), reach_slope (at zero, V/V), reach_up_open
* and reach_down_open (1 where the walk ran to the end of the sweep, so that its reach is only a
* lower bound)

* A missing vector leaves its length at zero, since a let that fails keeps the old value.
let reach_points = 0
let reach_length_a = 0
let reach_length_b = 0
let reach_points = length(reach_input)
let reach_length_a = length(reach_out_a)
let reach_length_b = length(reach_out_b)
let reach_last = reach_points - 1
let reach_up = 0
let reach_down = 0
let reach_slope = 0
let reach_up_open = 0
let reach_down_open = 0
let reach_valid = 1
if reach_points lt 3
  echo error: reach_input is missing or has fewer than three points
  let reach_valid = 0
end
if reach_length_a ne reach_points
  echo error: reach_out_a is missing or differs in length from reach_input
  let reach_valid = 0
end
if reach_length_b ne reach_points
  echo error: reach_out_b is missing or differs in length from reach_input
  let reach_valid = 0
end

* sweep point nearest zero, which must lie inside the sweep
if reach_valid
  let reach_diff = reach_out_a - reach_out_b
  let reach_low = (reach_out_a + reach_out_b - abs(reach_diff))/2
  let reach_mid = 0
  let reach_k = 1
  while reach_k lt reach_points
    if abs(reach_input[reach_k]) lt abs(reach_input[reach_mid])
      let reach_mid = reach_k
    end
    let reach_k = reach_k + 1
  end
  let reach_spans = (reach_input[0] lt 0) and (reach_input[reach_last] gt 0)
  let reach_inside = (reach_mid gt 0) and (reach_mid lt reach_last)
  if reach_spans and reach_inside
    let reach_slope = (reach_diff[reach_mid + 1] - reach_diff[reach_mid - 1])/(reach_input[reach_mid + 1] - reach_input[reach_mid - 1])
  else
    echo error: the sweep does not rise through zero
    let reach_valid = 0
  end
end
if reach_valid
  if reach_slope le 0
    echo error: the transfer does not rise at zero but has slope $&reach_slope
    let reach_valid = 0
  end
  if reach_low[reach_mid] lt reach_floor
    echo error: an output is below the floor at zero
    let reach_valid = 0
  end
end

* walk out from zero while each step rises and both outputs clear the floor
if reach_valid
  let reach_k = reach_mid
  while reach_k lt reach_last
    let reach_next = reach_k + 1
    let reach_fine = (reach_low[reach_next] ge reach_floor) and (reach_diff[reach_next] gt reach_diff[reach_k])
    if reach_fine eq 0
      break
    end
    let reach_k = reach_next
  end
  let reach_up = reach_diff[reach_k]
  let reach_up_open = reach_k eq reach_last

  let reach_k = reach_mid
  while reach_k gt 0
    let reach_next = reach_k - 1
    let reach_fine = (reach_low[reach_next] ge reach_floor) and (reach_diff[reach_next] lt reach_diff[reach_k])
    if reach_fine eq 0
      break
    end
    let reach_k = reach_next
  end
  let reach_down = -reach_diff[reach_k]
  let reach_down_open = reach_k eq 0
end
