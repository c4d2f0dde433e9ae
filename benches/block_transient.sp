fcoc3 block A, load ripple, supply steps and injected current on 30 pF

* supplies and window
vdd vdd 0 {vdd}
vlow vlow 0 0.98
vhigh vhigh 0 1.02

* the reference follows the ladder as the bias will: a quarter of the current of VSET over one
* xhigh_po bar of the ladder's nominal 4 Mohm, 62.5 nA at tt and 25 C. ngspice drops the body's
* tc1 and tc2 from this model because its resistance is an expression, so the source applies
* the model file's coefficients itself
vset vset 0 1.0
xrset vset rset_low 0 sky130_fd_pr__res_xhigh_po_0p35 l=542.3
vrset rset_low 0 0
.param ladder_tc1 = {-1.47e-3 - 5e-7 * sw_sky130_fd_pr__res_xhigh_po_rs}
bibn vdd ibn i = 0.25 * i(vrset) / (1 + ladder_tc1 * (temper - 25) + 2.7e-6 * (temper - 25) * (temper - 25))

* output capacitor, load and injected current
cout vout 0 30p
iload vout 0 pwl(0 0)
iinject 0 vout pwl(0 0)

xdut vdd 0 vout vlow vhigh ibn fcoc3_block_a

* the supply step runs from {vdd} to the other end of the 1.6 V to 1.8 V range
.csparam vdd_start = {vdd}
.csparam vdd_end = {vdd < 1.7 ? 1.8 : 1.6}

.control
* figures are kept in the constant plot, which outlives every transient. a failed meas
* leaves no vector, so a figure is counted only when it and its run's final point exist
let measured = 0
let ripple_mv = 0
let line_0ua_mv = 0
let line_200na_mv = 0
let line_20ua_mv = 0
let vout_peak_v = 0
let sink_settle_mv = 0

* triangular load, one period from its 20 uA operating point
alter @iload[pwl] = [ 0 20u 0.5m 0 1m 20u ]
tran 1u 1m
meas tran top max v(vout) from=0 to=1m > /dev/null
meas tran bottom min v(vout) from=0 to=1m > /dev/null
meas tran finish find v(vout) at=1m > /dev/null
let ripple = (top - bottom) * 1e3
let const.ripple_mv = ripple
let const.measured = const.measured + length(ripple) * length(finish)

* supply step at three loads
alter @vdd[pwl] = [ 0 $&vdd_start 5u $&vdd_start 6u $&vdd_end ]
foreach load 0 200n 20u
  alter @iload[pwl] = [ 0 $load ]
  tran 0.1u 105u
  meas tran before find v(vout) at=5u > /dev/null
  meas tran top max v(vout) from=5u to=105u > /dev/null
  meas tran bottom min v(vout) from=5u to=105u > /dev/null
  meas tran finish find v(vout) at=105u > /dev/null
  * larger of the rise and the fall
  let rise = top - before
  let fall = before - bottom
  let deviation = (rise + fall + abs(rise - fall)) / 2 * 1e3
  if $load eq 0
    let const.line_0ua_mv = deviation
  end
  if $load eq 200n
    let const.line_200na_mv = deviation
  end
  if $load eq 20u
    let const.line_20ua_mv = deviation
  end
  let const.measured = const.measured + length(deviation) * length(finish)
end

* 10 uA pushed into VOUT with no load
alter @vdd[pwl] = [ 0 $&vdd_start ]
alter @iload[pwl] = [ 0 0 ]
alter @iinject[pwl] = [ 0 0 5u 0 5.1u 10u ]
tran 0.05u 45u
meas tran peak max v(vout) from=5u to=45u > /dev/null
meas tran top max v(vout) from=35u to=45u > /dev/null
meas tran bottom min v(vout) from=35u to=45u > /dev/null
meas tran finish find v(vout) at=45u > /dev/null
let settle = (top - bottom) * 1e3
let const.vout_peak_v = peak
let const.sink_settle_mv = settle
let const.measured = const.measured + (length(peak) + length(settle)) * length(finish)

if measured < 6
  echo "block_transient: a measure failed, nothing is printed"
  quit 1
end
echo "ripple_mv = $&ripple_mv"
echo "line_0ua_mv = $&line_0ua_mv"
echo "line_200na_mv = $&line_200na_mv"
echo "line_20ua_mv = $&line_20ua_mv"
echo "vout_peak_v = $&vout_peak_v"
echo "sink_settle_mv = $&sink_settle_mv"
.endc

.end
