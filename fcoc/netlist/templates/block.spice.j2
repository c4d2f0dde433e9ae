* {{ cell }}: one regulator block, written by fcoc netlist from {{ source }}
.subckt {{ cell }} VDD VSS VOUT VLOW VHIGH IBN

* bias
{{ instance("XB0", "IBN IBN VSS VSS", d.bias_diode) }}
{{ instance("XC5", "tail_c IBN VSS VSS", d.charge_tail) }}
{{ instance("XD9", "tail_d IBN VSS VSS", d.discharge_tail) }}

* charge comparator
{{ instance("XC1", "load_c VLOW tail_c VSS", d.charge_input) }}
{{ instance("XC2", "gate_n VOUT tail_c VSS", d.charge_input) }}
{{ instance("XC3", "load_c load_c VDD VDD", d.charge_load) }}
{{ instance("XC4", "gate_n load_c VDD VDD", d.charge_load) }}
{{ instance("XCN", "VSS gate_n VSS VSS", d.charge_compensation) }}

* discharge comparator, its tail lifted by a copy of the VOUT side
{{ instance("XD1", "load_h VHIGH tail_d VSS", d.discharge_input) }}
{{ instance("XD2", "load_o VOUT tail_d VSS", d.discharge_input) }}
{{ instance("XD3", "load_h load_h VDD VDD", d.discharge_load) }}
{{ instance("XD4", "load_o load_o VDD VDD", d.discharge_load) }}
{{ instance("XD5", "gate_p load_h VDD VDD", d.discharge_load) }}
{{ instance("XD6", "mirror_d load_o VDD VDD", d.discharge_load) }}
{{ instance("XD7", "mirror_d mirror_d VSS VSS", d.discharge_mirror) }}
{{ instance("XD8", "gate_p mirror_d VSS VSS", d.discharge_mirror) }}
{{ instance("XDA", "tail_d mirror_d VSS VSS", d.discharge_adapt) }}
{{ instance("XCC", "VDD gate_p VDD VDD", d.compensation) }}

* gate_p clamp, resting just above VOUT, each pfet in a well tied to its source
{{ instance("XR1", "clamp_g clamp_g VOUT VOUT", d.clamp_diode) }}
{{ instance("XR2", "clamp_g IBN VSS VSS", d.clamp_bias) }}
{{ instance("XR3", "VSS clamp_g gate_p gate_p", d.clamp) }}

* output devices
{{ instance("XN", "VDD gate_n VOUT VOUT", d.pass_n) }}
{{ instance("XP", "VSS gate_p VOUT VOUT", d.pass_p) }}
.ends {{ cell }}
