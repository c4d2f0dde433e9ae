* {{ cell }}: ladder servo, written by fcoc netlist from {{ source }}
.subckt {{ cell }} VDD VSS VSET TAP TOP DRV NBIAS

* input pair, the tap on the diode side so that a high tap lifts DRV
{{ instance("XS1", "diode TAP tail VSS", d.input) }}
{{ instance("XS2", "DRV VSET tail VSS", d.input) }}
{{ instance("XS3", "diode diode VDD VDD", d.load) }}
{{ instance("XS4", "DRV diode VDD VDD", d.load) }}
{{ instance("XS5", "tail NBIAS VSS VSS", d.tail) }}

* driver into the ladder top, Miller capacitor with its top plate on DRV
{{ instance("XS6", "TOP DRV VDD VDD", d.driver) }}
{{ capacitor("XS7", "DRV TOP", c.miller) }}
.ends {{ cell }}
