fcoc3 ladder servo with its bias and start-up, tap error, reference currents, start-up, loop margin, peaking and supply step

* supply and set point
vdd vdd 0 {vdd}
vset vset 0 dc 1.0 ac 0

* servo, bias and start-up, the servo's VSS through vtail
xservo vdd servo_vss vset tap_servo top_servo drv nbias fcoc3_servo
vtail servo_vss 0 0
xbias vdd 0 drv ibn_a ibn_b ibn_c nbias fcoc3_bias
xstartup vdd 0 drv top_servo fcoc3_startup

* ladder with its current meter, and the loop break, which the transients leave closed
xladder low_c low_b low_a tap_ladder high_a high_b top_ladder 0 fcoc3_ladder
vladder top_servo top_ladder 0
vbreak tap_servo tap_ladder dc 0 ac 1

* comparator inputs on the other taps, from the record's ladder.tap_load_ff
cload_low_c low_c 0 34.17f
cload_low_b low_b 0 36.08f
cload_low_a low_a 0 40.77f
cload_high_a high_a 0 35.9f
cload_high_b high_b 0 35.84f
cload_high_c top_ladder 0 35.78f

* block bias diodes
vibn_a ibn_a diode_a 0
xdiode_a diode_a diode_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
vibn_b ibn_b diode_b 0
xdiode_b diode_b diode_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
vibn_c ibn_c diode_c 0
xdiode_c diode_c diode_c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2

* every node starts at zero in the ramps. the dead-state run puts VDD and DRV at the supply from
* the first instant and leaves the rest at zero; the lifted run puts DRV at zero and the ladder
* top at the supply, as a driver turned fully on before the bias settles leaves them
.param vdd_start = 0 drv_start = 0 top_start = 0
.ic v(vdd)={vdd_start} v(drv)={drv_start} v(top_servo)={top_start} v(top_ladder)={top_start}
.csparam vdd_end = {vdd}
.csparam vdd_other = {3.4 - vdd}

* the op starts from the 100 us ramp's end. a transient loads nodesets as its initial node
* voltages even with uic, so every guess is 0 until the op
.param guess_tap = 0 guess_top = 0 guess_drv = 0 guess_nbias = 0 guess_vdd = 0
.param guess_x = 0 guess_vcn = 0 guess_tail = 0 guess_mirror = 0
* with guesses on the first four alone the op at fs, 27 C, 1.6 V found the ladder at -1.5 mA, so
* every tap, bar node, diode and inner node of the servo and start-up is guessed too. the taps
* and bars take their share of the top, at the ratios of the ladder's sections
.nodeset v(tap_ladder)={guess_tap} v(tap_servo)={guess_tap} v(top_ladder)={guess_top}
+ v(top_servo)={guess_top} v(drv)={guess_drv} v(nbias)={guess_nbias}
+ v(low_c)={guess_top * 0.92 / 1.08} v(low_b)={guess_top * 0.95 / 1.08} v(low_a)={guess_top * 0.98 / 1.08}
+ v(high_a)={guess_top * 1.02 / 1.08} v(high_b)={guess_top * 1.05 / 1.08}
+ v(xservo.diode)={guess_mirror} v(xservo.x1)={guess_x} v(xservo.x2)={guess_x} v(xservo.vcn)={guess_vcn}
+ v(xservo.tail)={guess_tail} v(xstartup.sense)={guess_vdd} v(xstartup.mid)={guess_vdd} v(xstartup.su)=0
+ v(ibn_a)={guess_nbias} v(ibn_b)={guess_nbias} v(ibn_c)={guess_nbias}
+ v(diode_a)={guess_nbias} v(diode_b)={guess_nbias} v(diode_c)={guess_nbias}
+ v(xladder.low_c_0)={guess_top * 0.92 / 1.08 * 1 / 13}
+ v(xladder.low_c_1)={guess_top * 0.92 / 1.08 * 2 / 13}
+ v(xladder.low_c_2)={guess_top * 0.92 / 1.08 * 3 / 13}
+ v(xladder.low_c_3)={guess_top * 0.92 / 1.08 * 4 / 13}
+ v(xladder.low_c_4)={guess_top * 0.92 / 1.08 * 5 / 13}
+ v(xladder.low_c_5)={guess_top * 0.92 / 1.08 * 6 / 13}
+ v(xladder.low_c_6)={guess_top * 0.92 / 1.08 * 7 / 13}
+ v(xladder.low_c_7)={guess_top * 0.92 / 1.08 * 8 / 13}
+ v(xladder.low_c_8)={guess_top * 0.92 / 1.08 * 9 / 13}
+ v(xladder.low_c_9)={guess_top * 0.92 / 1.08 * 10 / 13}
+ v(xladder.low_c_10)={guess_top * 0.92 / 1.08 * 11 / 13}
+ v(xladder.low_c_11)={guess_top * 0.92 / 1.08 * 12 / 13}

* a tenth of the least ladder current that the sizing predicts, 184 nA
.csparam ladder_dead = 18.4n

* the supply step: VDD moves to the other end of its range in 1 us and back 35 us later, and the
* V_low,A tap is read against its value before the first edge
.csparam step_at = 5u
.csparam step_back = 40u
.csparam step_stop = 80u

* trapezoidal integration rings on the settled branch currents after the dead-state start. at the
* default reltol of 1e-3, a step across the moment the servo takes the ladder top over can settle
* on a false solution with the ladder nodes hundreds of volts out, where the voltage coefficient
* of the kit's xhigh_po bars makes their resistance negative. that happened at tt, ss and sf at
* -40 C and 1.8 V and in mismatch samples
.option method=gear reltol=1e-4

.control
* figures are kept in the constant plot. a failed meas leaves no vector, so a run counts as
* measured only when each of its meas results exists, and a run that is measured but dead,
* unsettled or off the rails says so and prints nothing
let fast_live = 0
let slow_live = 0
let dead_live = 0
let lifted_live = 0
let loop_live = 0
let tap_error_mv = 0
let ladder_ua = 0
let ibn_a_na = 0
let ibn_b_na = 0
let ibn_c_na = 0
let servo_tail_na = 0
let settle_fast_us = 0
let tap_error_slow_mv = 0
let settle_slow_ms = 0
let settle_dead_us = 0
let settle_lifted_us = 0
let pm_deg = 0
let peaking_db = 0
let tap_step_mv = 0
let peak_live = 0
let step_live = 0
let fast_ladder = 0
let fast_tap = 0
let fast_top = 0
let fast_drv = 0
let fast_nbias = 0
let fast_x = 0
let fast_vcn = 0
let fast_tail = 0
let fast_mirror = 0
let op_ladder = 0

* a run whose analysis fails must not be measured on the plot before it
foreach run fast slow dead lifted
  setplot const
  strcmp differs $run fast
  if $differs eq 0
    alter @vdd[pwl] = [ 0 0 100u $&vdd_end ]
    tran 1u 240u uic
    set stop = "240u"
    set hold = "216u"
    set what = "the 100 us ramp"
  end
  strcmp differs $run slow
  if $differs eq 0
    alter @vdd[pwl] = [ 0 0 100m $&vdd_end ]
    * with the default step of 2.4 ms, and with 1 ms, the ramp at fs, -40 C, 1.6 V ended on the false solution
    * below, the tap at -42.6 V; 0.5 ms steps hold it
    tran 1m 120m 0 0.5m uic
    set stop = "120m"
    set hold = "108m"
    set what = "the 100 ms ramp"
  end
  strcmp differs $run dead
  if $differs eq 0
    alterparam vdd_start = $&vdd_end
    alterparam drv_start = $&vdd_end
    reset
    tran 0.5u 120u uic
    set stop = "120u"
    set hold = "108u"
    set what = "the dead-state start"
  end
  strcmp differs $run lifted
  if $differs eq 0
    alterparam drv_start = 0
    alterparam top_start = $&vdd_end
    reset
    tran 0.5u 120u uic
    set stop = "120u"
    set hold = "108u"
    set what = "the lifted start"
  end

  * end point and the tap's swing over the last tenth of the run
  let measured = 0
  meas tran finish find v(tap_ladder) at=$stop > /dev/null
  meas tran tap_top max v(tap_ladder) from=$hold to=$stop > /dev/null
  meas tran tap_bottom min v(tap_ladder) from=$hold to=$stop > /dev/null
  let measured = length(finish) * length(tap_top) * length(tap_bottom)
  if measured eq 0
    echo "servo: a measure of $what failed, no figure of that run"
  else
    let last = length(time) - 1
    let tap_end = v(tap_ladder)[last]
    let ladder_end = i(vladder)[last]
    let swing_mv = (tap_top - tap_bottom) * 1e3
    let live = 0
    if ladder_end lt ladder_dead
      echo "servo: $what ends with the bias dead, ladder current $&ladder_end A, no figure of that run"
    else
      if (tap_end lt 0) or (tap_end gt vdd_end)
        echo "servo: $what ends with the tap at $&tap_end V, off the rails, no figure of that run"
      else
        if swing_mv gt 0.1
          echo "servo: the tap moves $&swing_mv mV over the last tenth of $what, no figure of that run"
        else
          let deviation = abs(v(tap_ladder) - tap_end)
          meas tran settle when deviation=1m cross=last > /dev/null
          let live = length(settle)
        end
      end
    end
    strcmp differs $run fast
    if (live gt 0) and ($differs eq 0)
      let const.fast_live = 1
      let const.tap_error_mv = (tap_end - v(vset)[last]) * 1e3
      let const.ladder_ua = ladder_end * 1e6
      let const.ibn_a_na = i(vibn_a)[last] * 1e9
      let const.ibn_b_na = i(vibn_b)[last] * 1e9
      let const.ibn_c_na = i(vibn_c)[last] * 1e9
      let const.servo_tail_na = i(vtail)[last] * 1e9
      let const.settle_fast_us = settle * 1e6
      let const.fast_ladder = ladder_end
      let const.fast_tap = tap_end
      let const.fast_top = v(top_servo)[last]
      let const.fast_drv = v(drv)[last]
      let const.fast_nbias = v(nbias)[last]
      let const.fast_x = v(xservo.x2)[last]
      let const.fast_vcn = v(xservo.vcn)[last]
      let const.fast_tail = v(xservo.tail)[last]
      let const.fast_mirror = v(xservo.diode)[last]
    end
    strcmp differs $run slow
    if (live gt 0) and ($differs eq 0)
      let const.slow_live = 1
      let const.tap_error_slow_mv = (tap_end - v(vset)[last]) * 1e3
      let const.settle_slow_ms = settle * 1e3
    end
    strcmp differs $run dead
    if (live gt 0) and ($differs eq 0)
      let const.dead_live = 1
      let const.settle_dead_us = settle * 1e6
    end
    strcmp differs $run lifted
    if (live gt 0) and ($differs eq 0)
      let const.lifted_live = 1
      let const.settle_lifted_us = settle * 1e6
    end
  end
end

* operating point, loop gain, closed loop and supply step at the full supply, from the 100 us ramp's end
if fast_live eq 0
  echo "servo: no live end of the 100 us ramp to start the operating point from, no pm_deg, peaking_db or tap_step_mv"
else
  alterparam guess_tap = $&fast_tap
  alterparam guess_top = $&fast_top
  alterparam guess_drv = $&fast_drv
  alterparam guess_nbias = $&fast_nbias
  alterparam guess_vdd = $&vdd_end
  alterparam guess_x = $&fast_x
  alterparam guess_vcn = $&fast_vcn
  alterparam guess_tail = $&fast_tail
  alterparam guess_mirror = $&fast_mirror

  * the supply step's transient starts from the .ic values, so they are the ramp's end too
  alterparam vdd_start = $&vdd_end
  alterparam drv_start = $&fast_drv
  alterparam top_start = $&fast_top
  reset
  setplot const
  op
  let op_ladder = i(vladder)
  let drift = abs(op_ladder / fast_ladder - 1)
  if drift gt 0.01
    echo "servo: the operating point's ladder current $&op_ladder A is not the 100 us ramp's $&fast_ladder A, no pm_deg, peaking_db or tap_step_mv"
  else
    * a negative feedback with its dominant pole below 1 kHz starts near -90 degrees
    setplot const
    let low_db = 0
    let low_phase = 0
    ac dec 40 1k 100meg
    let loop_gain = -v(tap_ladder) / v(tap_servo)
    let gain_db = db(loop_gain)
    let phase_deg = cph(loop_gain) * 180 / pi
    let low_db = gain_db[0]
    let low_phase = phase_deg[0]
    if (low_db le 0) or (low_phase ge 0) or (low_phase le -180)
      echo "servo: the loop gain at 1 kHz is $&low_db dB at $&low_phase degrees, not a negative feedback, no pm_deg"
    else
      let crossed = 0
      meas ac crossover when gain_db=0 fall=1 > /dev/null
      let crossed = length(crossover)
      if crossed eq 0
        echo "servo: the loop gain does not fall through unity below 100 MHz, no pm_deg"
      else
        meas ac phase_at find phase_deg at=crossover > /dev/null
        let const.pm_deg = 180 + phase_at
        let const.loop_live = length(phase_at)
      end
    end

    * closed loop from VSET to the tap, which follows VSET at its lowest frequency
    alter vbreak acmag = 0
    alter vset acmag = 1
    setplot const
    ac dec 40 1k 100meg
    let closed_db = db(v(tap_ladder))
    let closed_low = closed_db[0]
    if abs(closed_low) gt 0.1
      echo "servo: the closed loop gives $&closed_low dB at 1 kHz, not a follower of VSET, no peaking_db"
    else
      let const.peaking_db = vecmax(closed_db) - closed_low
      let const.peak_live = 1
    end

    * supply step from the operating point; the tap must rest before it and VDD must reach the other end
    let step_edge = step_at + 1u
    let back_edge = step_back + 1u
    alter @vdd[pwl] = [ 0 $&vdd_end $&step_at $&vdd_end $&step_edge $&vdd_other $&step_back $&vdd_other $&back_edge $&vdd_end ]
    setplot const
    tran 0.05u $&step_stop 0 0.1u
    let measured = 0
    meas tran step_base find v(low_a) at=$&step_at > /dev/null
    meas tran rest_top max v(low_a) from=0 to=$&step_at > /dev/null
    meas tran rest_bottom min v(low_a) from=0 to=$&step_at > /dev/null
    meas tran step_top max v(low_a) from=$&step_at to=$&step_stop > /dev/null
    meas tran step_bottom min v(low_a) from=$&step_at to=$&step_stop > /dev/null
    meas tran vdd_reached find v(vdd) at=$&step_back > /dev/null
    let measured = length(step_base) * length(rest_top) * length(rest_bottom) * length(step_top) * length(step_bottom) * length(vdd_reached)
    if measured eq 0
      echo "servo: a measure of the supply step failed, no tap_step_mv"
    else
      let rest_mv = (rest_top - rest_bottom) * 1e3
      let vdd_miss = abs(vdd_reached - vdd_other)
      if rest_mv gt 0.1
        echo "servo: the V_low,A tap moves $&rest_mv mV before the supply step, no tap_step_mv"
      else
        if vdd_miss gt 1m
          echo "servo: VDD stands $&vdd_miss V off the other end of its range after the step, no tap_step_mv"
        else
          let rise_mv = (step_top - step_base) * 1e3
          let fall_mv = (step_base - step_bottom) * 1e3
          let const.tap_step_mv = rise_mv
          if fall_mv gt rise_mv
            let const.tap_step_mv = fall_mv
          end
          let const.step_live = 1
        end
      end
    end
  end
end

if fast_live eq 1
  echo "tap_error_mv = $&tap_error_mv"
  echo "ladder_ua = $&ladder_ua"
  echo "ibn_a_na = $&ibn_a_na"
  echo "ibn_b_na = $&ibn_b_na"
  echo "ibn_c_na = $&ibn_c_na"
  echo "servo_tail_na = $&servo_tail_na"
  echo "settle_fast_us = $&settle_fast_us"
end
if slow_live eq 1
  echo "tap_error_slow_mv = $&tap_error_slow_mv"
  echo "settle_slow_ms = $&settle_slow_ms"
end
if dead_live eq 1
  echo "settle_dead_us = $&settle_dead_us"
end
if lifted_live eq 1
  echo "settle_lifted_us = $&settle_lifted_us"
end
if loop_live eq 1
  echo "pm_deg = $&pm_deg"
end
if peak_live eq 1
  echo "peaking_db = $&peaking_db"
end
if step_live eq 1
  echo "tap_step_mv = $&tap_step_mv"
end
.endc

.end
