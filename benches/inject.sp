fcoc3 regulator, highest VOUT with 10 uA pushed into the output and no load

* supply ramp and set point; at 250 us, once VOUT has settled, 10 uA are pushed into VOUT with a
* 100 ns edge through a meter
vdd vdd 0 pwl(0 0 100u {vdd})
vset vset 0 1.0
iinject 0 push pwl(0 0 250u 0 250.1u 10u)
vinject push vout 0

xdut vdd 0 vset vout fcoc3

* the push and its window. the highest VOUT is read over 150 us of pushing, VOUT must have rested
* over the 50 us before the push, and must rest again over the window's last 10 us. at 85 C the
* three blocks ring for up to 100 us before they share the current
.csparam push_at = 250u
.csparam window_end = 400u
.csparam push_set = 10u

* a tenth of the ladder top at VSET (1.08 V), five times the servo's 10 mV share of the window,
* and the swings above which VOUT is still moving
.csparam top_dead = 0.108
.csparam tap_far = 0.05
.csparam vout_moving = 1e-4
.csparam vout_unsettled = 1e-3

* the dc bench's options against the ladder's false solutions in the power-up
.option method=gear reltol=1e-4 trtol=1

.control
* steps of at most 0.02 us through the 100 ns edge, and of 0.1 us after it
tran 0.02u $&window_end 0 0.1u uic

* a failed meas leaves no vector, and a let that names a missing one fails and keeps its old
* value, so the figure is counted only when every line below adds its results
let settle_from = push_at - 50u
let rest_from = window_end - 10u
meas tran vout_base find v(vout) at=$&push_at > /dev/null
meas tran rest_top max v(vout) from=$&settle_from to=$&push_at > /dev/null
meas tran rest_bottom min v(vout) from=$&settle_from to=$&push_at > /dev/null
meas tran peak max v(vout) from=$&push_at to=$&window_end > /dev/null
meas tran end_top max v(vout) from=$&rest_from to=$&window_end > /dev/null
meas tran end_bottom min v(vout) from=$&rest_from to=$&window_end > /dev/null
meas tran push_base find i(vinject) at=$&push_at > /dev/null
meas tran push_end find i(vinject) at=$&window_end > /dev/null
meas tran tap_base find v(xdut.xcore.servo) at=$&push_at > /dev/null
meas tran top_base find v(xdut.xcore.high_c) at=$&push_at > /dev/null
meas tran vset_base find v(vset) at=$&push_at > /dev/null
let measured = 0
let measured = measured + length(vout_base) + length(rest_top) + length(rest_bottom) + length(peak)
let measured = measured + length(end_top) + length(end_bottom) + length(push_base) + length(push_end)
let measured = measured + length(tap_base) + length(top_base) + length(vset_base)
if measured lt 11
  echo "inject: a measure failed, no vout_sink_v"
  quit 1
end

* the push must start from the live, regulating and resting operating point with nothing pushed
let tap_error = tap_base - vset_base
let rest_swing = rest_top - rest_bottom
if top_base lt top_dead
  echo "inject: the bias is dead before the push, ladder top at $&top_base V, no vout_sink_v"
  quit 1
end
if abs(tap_error) gt tap_far
  echo "inject: the servo tap lies $&tap_error V from VSET before the push, no vout_sink_v"
  quit 1
end
if abs(push_base) gt 1n
  echo "inject: $&push_base A is pushed before the push, no vout_sink_v"
  quit 1
end
if rest_swing gt vout_moving
  echo "inject: VOUT moves $&rest_swing V over the 50 us before the push, no vout_sink_v"
  quit 1
end

* the push must come, and VOUT must have settled again by the window's end
let push_miss = abs(push_end - push_set)
let end_swing = end_top - end_bottom
if push_miss gt 0.01 * push_set
  echo "inject: $&push_end A is pushed at the window's end, not $&push_set A, no vout_sink_v"
  quit 1
end
if end_swing gt vout_unsettled
  echo "inject: VOUT still moves $&end_swing V over the window's last 10 us, no vout_sink_v"
  quit 1
end

echo "vout_sink_v = $&peak"
.endc

.end
