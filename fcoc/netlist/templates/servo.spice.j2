* {{ cell }}: ladder servo, written by fcoc netlist from {{ source }}
.subckt {{ cell }} VDD VSS VSET TAP TOP DRV NBIAS

* input pair, the tap on the diode side so that a high tap lifts DRV; the gate capacitor on the tap
* keeps the comparators' kicks through the ladder off the pair, which rectified them into an offset
{{ instance("XS1", "x1 TAP tail VSS", d.input) }}
{{ instance("XS2", "x2 VSET tail VSS", d.input) }}
{{ instance("XS5", "tail NBIAS VSS VSS", d.tail) }}
{{ instance("XS14", "VSS TAP VSS VSS", d.tap_capacitor) }}

* common-gate buffer on both sides, its gate a diode above the tail
{{ instance("XS8", "diode vcn x1 VSS", d.cascode) }}
{{ instance("XS9", "DRV vcn x2 VSS", d.cascode) }}
{{ instance("XS10", "vcn vcn tail VSS", d.cascode_diode) }}
{{ instance("XS11", "vcn DRV VDD VDD", d.cascode_bias) }}

* mirror load; the gate capacitor on its diode draws a supply ramp's current through XS3, which XS4
* hands to DRV for the capacitance that DRV has to the nets that stay still
{{ instance("XS3", "diode diode VDD VDD", d.load) }}
{{ instance("XS4", "DRV diode VDD VDD", d.load) }}
{{ instance("XS12", "VSS diode VSS VSS", d.feedforward) }}

* driver into the ladder top, compensated through the buffer's source so that DRV follows VDD; the
* gate capacitor to VDD damps the inner loop through the buffer
{{ instance("XS6", "TOP DRV VDD VDD", d.driver) }}
{{ instance("XS13", "VDD DRV VDD VDD", d.drv_capacitor) }}
{{ capacitor("XS7", "x2 TOP", c.compensation) }}
.ends {{ cell }}
