fcoc3 regulator, VOUT change for a VDD step from 1.6 V to 1.8 V in 1 us at a steady load

* supply ramp and step, set point and load. the load steps to {iload} after the power-up through
* a meter, and VDD steps at 250 us once VOUT has settled
vdd vdd 0 pwl(0 0 100u {vdd} 250u {vdd} 251u 1.8)
vset vset 0 1.0
iload load 0 pwl(0 0 150u 0 170u {iload})
vload vout load 0

xdut vdd 0 vset vout fcoc3

* the step and its window. VOUT is read against its value at step_at, must have rested over the
* 50 us before it, and must rest again over the window's last 10 us
.csparam step_at = 250u
.csparam window_end = 330u
.csparam vdd_high = 1.8
.csparam load_set = {iload}

* a tenth of the ladder top at VSET (1.08 V), five times the servo's 10 mV share of the window,
* the least supply step, and the swings above which VOUT is still moving
.csparam top_dead = 0.108
.csparam tap_far = 0.05
.csparam step_least = 0.1
.csparam vout_moving = 1e-4
.csparam vout_unsettled = 1e-3

* the dc bench's options against the ladder's false solutions in the power-up
.option method=gear reltol=1e-4 trtol=1

.control
* steps of at most 0.1 us through the 1 us edge and the recovery after it
tran 0.1u $&window_end uic

* a failed meas leaves no vector, and a let that names a missing one fails and keeps its old
* value, so the figure is counted only when every line below adds its results
let settle_from = step_at - 50u
let rest_from = window_end - 10u
meas tran vout_base find v(vout) at=$&step_at > /dev/null
meas tran rest_top max v(vout) from=$&settle_from to=$&step_at > /dev/null
meas tran rest_bottom min v(vout) from=$&settle_from to=$&step_at > /dev/null
meas tran step_top max v(vout) from=$&step_at to=$&window_end > /dev/null
meas tran step_bottom min v(vout) from=$&step_at to=$&window_end > /dev/null
meas tran end_top max v(vout) from=$&rest_from to=$&window_end > /dev/null
meas tran end_bottom min v(vout) from=$&rest_from to=$&window_end > /dev/null
meas tran vdd_base find v(vdd) at=$&step_at > /dev/null
meas tran vdd_end find v(vdd) at=$&window_end > /dev/null
meas tran load_base find i(vload) at=$&step_at > /dev/null
meas tran tap_base find v(xdut.xcore.servo) at=$&step_at > /dev/null
meas tran top_base find v(xdut.xcore.high_c) at=$&step_at > /dev/null
meas tran vset_base find v(vset) at=$&step_at > /dev/null
let measured = 0
let measured = measured + length(vout_base) + length(rest_top) + length(rest_bottom)
let measured = measured + length(step_top) + length(step_bottom) + length(end_top) + length(end_bottom)
let measured = measured + length(vdd_base) + length(vdd_end) + length(load_base)
let measured = measured + length(tap_base) + length(top_base) + length(vset_base)
if measured lt 13
  echo "supply: a measure failed, no line_dv_mv"
  quit 1
end

* the step must start from the live, regulating and resting operating point at its load
let tap_error = tap_base - vset_base
let rest_swing = rest_top - rest_bottom
let load_miss = abs(load_base - load_set)
if top_base lt top_dead
  echo "supply: the bias is dead before the step, ladder top at $&top_base V, no line_dv_mv"
  quit 1
end
if abs(tap_error) gt tap_far
  echo "supply: the servo tap lies $&tap_error V from VSET before the step, no line_dv_mv"
  quit 1
end
if load_miss gt 0.01 * load_set + 1n
  echo "supply: the load carries $&load_base A before the step, not $&load_set A, no line_dv_mv"
  quit 1
end
if rest_swing gt vout_moving
  echo "supply: VOUT moves $&rest_swing V over the 50 us before the step, no line_dv_mv"
  quit 1
end

* the step must come, and VOUT must have settled again by the window's end
let vdd_rise = vdd_end - vdd_base
let end_swing = end_top - end_bottom
if vdd_rise lt step_least
  echo "supply: VDD rises by $&vdd_rise V, no step, no line_dv_mv"
  quit 1
end
if end_swing gt vout_unsettled
  echo "supply: VOUT still moves $&end_swing V over the window's last 10 us, no line_dv_mv"
  quit 1
end

let rise_mv = (step_top - vout_base) * 1e3
let fall_mv = (vout_base - step_bottom) * 1e3
let line_dv_mv = rise_mv
if fall_mv gt rise_mv
  let line_dv_mv = fall_mv
end
echo "line_dv_mv = $&line_dv_mv"
.endc

.end
