* {{ cell }}: one regulator block, written by fcoc netlist from {{ source }}
.subckt {{ cell }} VDD VSS VOUT VLOW VHIGH IBN

* bias
{{ mos("XB0", "IBN IBN VSS VSS", d.bias_diode) }}
{{ mos("XC5", "tail_c IBN VSS VSS", d.charge_tail) }}
{{ mos("XD9", "tail_d IBN VSS VSS", d.discharge_tail) }}

* charge comparator
{{ mos("XC1", "load_c VLOW tail_c VSS", d.charge_input) }}
{{ mos("XC2", "gate_n VOUT tail_c VSS", d.charge_input) }}
{{ mos("XC3", "load_c load_c VDD VDD", d.charge_load) }}
{{ mos("XC4", "gate_n load_c VDD VDD", d.charge_load) }}
{{ mos("XCN", "VSS gate_n VSS VSS", d.charge_compensation) }}

* discharge comparator, its tail lifted by a copy of the VOUT side
{{ mos("XD1", "load_h VHIGH tail_d VSS", d.discharge_input) }}
{{ mos("XD2", "load_o VOUT tail_d VSS", d.discharge_input) }}
{{ mos("XD3", "load_h load_h VDD VDD", d.discharge_load) }}
{{ mos("XD4", "load_o load_o VDD VDD", d.discharge_load) }}
{{ mos("XD5", "gate_p load_h VDD VDD", d.discharge_load) }}
{{ mos("XD6", "mirror_d load_o VDD VDD", d.discharge_load) }}
{{ mos("XD7", "mirror_d mirror_d VSS VSS", d.discharge_mirror) }}
{{ mos("XD8", "gate_p mirror_d VSS VSS", d.discharge_mirror) }}
{{ mos("XDA", "tail_d mirror_d VSS VSS", d.discharge_adapt) }}
{{ mos("XCC", "VDD gate_p VDD VDD", d.compensation) }}

* gate_p clamp, resting just above VOUT, each pfet in a well tied to its source
{{ mos("XR1", "clamp_g clamp_g VOUT VOUT", d.clamp_diode) }}
{{ mos("XR2", "clamp_g IBN VSS VSS", d.clamp_bias) }}
{{ mos("XR3", "VSS clamp_g gate_p gate_p", d.clamp) }}

* output devices
{{ mos("XN", "VDD gate_n VOUT VOUT", d.pass_n) }}
{{ mos("XP", "VSS gate_p VOUT VOUT", d.pass_p) }}
.ends {{ cell }}
