* overshoot of the vector step_sig past step_final between the times step_from and step_to, in
* percent of the step from step_before, taken in the step's own direction; 0 where it stays short
* of the final value. A step of zero size stops here with an error from the division
let step_size = step_final - step_before
let step_sign = step_size/abs(step_size)
let step_past = step_sign*(step_sig - step_final)
meas tran step_peak max step_past from=$&step_from to=$&step_to
let overshoot_pct = 50*(step_peak + abs(step_peak))/abs(step_size)
