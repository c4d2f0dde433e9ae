fcoc3 regulator, VOUT ripple under a 1 kHz triangular load from 0 to 20 uA

* supply ramp and set point. the load steps to 20 uA after the power-up, and one period of the
* triangle starts from that settled operating point at 300 us. an op from fixed guesses found the
* ladder hundreds of volts out at tt_res_high, 27 C, 1.8 V, and with every node guessed within
* 0.17 V it still needed gmin stepping at each point at -40 C, so the power-up stands in for it
vdd vdd 0 pwl(0 0 100u {vdd})
vset vset 0 1.0
iload vout 0 pwl(0 0 150u 0 170u 20u 300u 20u 800u 0 1300u 20u)

xdut vdd 0 vset vout fcoc3

* five times the servo's 10 mV share of the window, the output window, and the VOUT swing over
* the 50 us before the period above which the operating point is still settling
.csparam tap_far = 0.05
.csparam window_low = 0.90
.csparam window_high = 1.10
.csparam vout_moving = 1e-4

* the dc bench's options against the ladder's false solutions in the power-up
.option method=gear reltol=1e-4 trtol=1

.control
* the dip after the load turns up from zero lasts a few us, and steps of 1 us read the ripple
* 4 % to 5 % low. at most 0.2 us keeps it within 0.8 % of a run at 0.05 us at 24 points
tran 0.2u 1300u uic

* a failed meas leaves no vector, and a let that names a missing one fails and keeps its old
* value, so the figure is counted only when every line below adds its results
meas tran tap_start find v(xdut.xcore.servo) at=300u > /dev/null
meas tran vset_start find v(vset) at=300u > /dev/null
meas tran vout_start find v(vout) at=300u > /dev/null
meas tran settle_top max v(vout) from=250u to=300u > /dev/null
meas tran settle_bottom min v(vout) from=250u to=300u > /dev/null
meas tran top max v(vout) from=300u to=1300u > /dev/null
meas tran bottom min v(vout) from=300u to=1300u > /dev/null
meas tran finish find v(vout) at=1300u > /dev/null
let measured = 0
let measured = measured + length(tap_start) + length(vset_start) + length(vout_start)
let measured = measured + length(settle_top) + length(settle_bottom)
let measured = measured + length(top) + length(bottom) + length(finish)
if measured lt 8
  echo "tri: a measure failed, no ripple_mv"
  quit 1
end

* the period must start from the regulating operating point
let tap_error = tap_start - vset_start
let settle_swing = settle_top - settle_bottom
if abs(tap_error) gt tap_far
  echo "tri: the operating point has the servo tap $&tap_error V from VSET, no ripple_mv"
  quit 1
end
if (vout_start lt window_low) or (vout_start gt window_high)
  echo "tri: the operating point has VOUT at $&vout_start V, outside the window, no ripple_mv"
  quit 1
end
if settle_swing gt vout_moving
  echo "tri: VOUT moves $&settle_swing V over the 50 us before the period, no ripple_mv"
  quit 1
end

let ripple_mv = (top - bottom) * 1e3
echo "ripple_mv = $&ripple_mv"
.endc

.end
