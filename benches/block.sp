fcoc3 block A, comparator trip points and supply current

* supplies and window
vdd vdd 0 {vdd}
vlow vlow 0 0.98
vhigh vhigh 0 1.02

* the reference is fed from VDD, so iblock_ua includes its 62.5 nA
ibn vdd ibn 62.5n

* forced output
vout vout 0 1.0

xdut vdd 0 vout vlow vhigh ibn fcoc3_block_a

* without a first guess every point of the extracted block needs gmin stepping
.nodeset v(ibn)=0.45 v(xdut.tail_c)=0.4 v(xdut.tail_d)=0.42 v(xdut.load_c)=0.85
+ v(xdut.load_h)=0.85 v(xdut.load_o)=0.85 v(xdut.mirror_d)=0.45

.control
* 2.5 mV steps; each comparator moves from rail to rail over about 10 mV, so the
* interpolated crossing lies within 0.1 mV of a fine sweep's
dc vout 0.96 1.04 2.5m
let half = v(vdd)[0] / 2
let last = length(v(vout)) - 1

* each output must sit high below its window edge and low above it, or the sense is wrong
let sense = (v(xdut.gate_n)[0] gt half) + (v(xdut.gate_n)[last] lt half) + (v(xdut.gate_p)[0] gt half) + (v(xdut.gate_p)[last] lt half)
if sense lt 4
  echo "block bench: an output does not fall as VOUT rises"
  quit 1
end

* meas prints its own padded lines, which are sent away so that only the figures below are read
meas dc charge_cross when v(xdut.gate_n)=half fall=1 > /dev/null
meas dc discharge_cross when v(xdut.gate_p)=half fall=1 > /dev/null
meas dc supply find i(vdd) at=1.0 > /dev/null
let iblock_ua = -supply * 1e6
echo "trip_charge_v = $&charge_cross"
echo "trip_discharge_v = $&discharge_cross"
echo "iblock_ua = $&iblock_ua"
.endc

.end
