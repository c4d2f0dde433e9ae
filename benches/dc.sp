fcoc3 regulator, VOUT with no load and at 20 uA and the quiescent current, after a power-up from zero

* supply ramp, set point and load step
vdd vdd 0 pwl(0 0 100u {vdd})
vset vset 0 1.0
iload vout 0 pwl(0 0 250u 0 270u 20u)

xdut vdd 0 vset vout fcoc3

* a tenth of the ladder top at VSET (1.08 V), and five times the servo's 10 mV share of the window
.csparam top_dead = 0.108
.csparam tap_far = 0.05

* a flat whose VOUT moves more than 0.1 mV or whose supply current moves more than 1 % over
* its last 50 us is still settling
.csparam vout_moving = 1e-4
.csparam supply_moving = 0.01

* the ladder's xhigh_po bars have false solutions hundreds of volts out (servo bench). with the
* servo bench's gear and reltol alone, this power-up jumped to one as the servo took the ladder
* top over in 2 of 600 mismatch samples at tt. trtol=1 in place of 7 left none in 1,500
.option method=gear reltol=1e-4 trtol=1

.control
* figures are kept in the constant plot. a failed meas leaves no vector, and a let that names a
* missing one fails and keeps its old value, so a flat counts as measured only when every line
* below adds its three results. a flat that is measured but dead or still moving says so and
* prints nothing
let noload_live = 0
let dead = 0
let fullload_live = 0
let vout_0ua_v = 0
let iq_ua = 0
let vout_20ua_v = 0

* VDD ramps up from zero with every node at zero
tran 1u 350u uic

foreach flat noload fullload
  strcmp differs $flat noload
  if $differs eq 0
    set hold = "200u"
    set stop = "250u"
    set what = "the no-load flat"
  else
    set hold = "300u"
    set stop = "350u"
    set what = "the full-load flat"
  end

  * end point and swing over the flat's last 50 us. both flats share the plot, so the first
  * flat's results go before the second's meas, which would otherwise find them after a failure
  unlet vout_end vout_top vout_bottom supply_end supply_top supply_bottom tap_end top_end vset_end
  meas tran vout_end find v(vout) at=$stop > /dev/null
  meas tran vout_top max v(vout) from=$hold to=$stop > /dev/null
  meas tran vout_bottom min v(vout) from=$hold to=$stop > /dev/null
  meas tran supply_end find i(vdd) at=$stop > /dev/null
  meas tran supply_top max i(vdd) from=$hold to=$stop > /dev/null
  meas tran supply_bottom min i(vdd) from=$hold to=$stop > /dev/null
  meas tran tap_end find v(xdut.xcore.servo) at=$stop > /dev/null
  meas tran top_end find v(xdut.xcore.high_c) at=$stop > /dev/null
  meas tran vset_end find v(vset) at=$stop > /dev/null
  let measured = 0
  let measured = measured + length(vout_end) + length(vout_top) + length(vout_bottom)
  let measured = measured + length(supply_end) + length(supply_top) + length(supply_bottom)
  let measured = measured + length(tap_end) + length(top_end) + length(vset_end)
  if measured lt 9
    echo "dc: a measure of $what failed, no figure of that flat"
  else
    let live = 0
    let tap_error = tap_end - vset_end
    let vout_swing = vout_top - vout_bottom
    if top_end lt top_dead
      echo "dc: $what ends with the bias dead, ladder top at $&top_end V, no figure of that flat"
      let const.dead = 1
    else
      if abs(tap_error) gt tap_far
        echo "dc: $what ends with the servo tap $&tap_error V from VSET, no figure of that flat"
        let const.dead = 1
      else
        if vout_swing gt vout_moving
          echo "dc: VOUT moves $&vout_swing V over the last 50 us of $what, no figure of that flat"
        else
          let supply_swing = (supply_top - supply_bottom) / abs(supply_end)
          if supply_swing gt supply_moving
            echo "dc: the VDD current moves by a share of $&supply_swing over the last 50 us of $what, no figure of that flat"
          else
            let live = 1
          end
        end
      end
    end
    strcmp differs $flat noload
    if (live gt 0) and ($differs eq 0)
      let const.noload_live = 1
      let const.vout_0ua_v = vout_end
      let const.iq_ua = -supply_end * 1e6
    end
    if (live gt 0) and ($differs ne 0)
      let const.fullload_live = 1
      let const.vout_20ua_v = vout_end
    end
  end
end

* a bias found dead on either flat voids the whole run
if dead eq 1
  echo "dc: the bias is dead, no figure"
else
  if noload_live eq 1
    echo "vout_0ua_v = $&vout_0ua_v"
    echo "iq_ua = $&iq_ua"
  end
  if fullload_live eq 1
    echo "vout_20ua_v = $&vout_20ua_v"
  end
end
.endc

.end
