* {{ cell }}: regulator with its output capacitor, written by fcoc netlist from {{ source }}
.subckt {{ cell }} VDD VSS VSET VOUT
xcore VDD VSS VSET VOUT {{ name }}_core

* output capacitor, every unit's top plate on VOUT
{% for index in range(unit.units) %}
XC{{ index }} VOUT VSS {{ unit.model }} w={{ fmt(unit.w) }} l={{ fmt(unit.l) }}
{% endfor %}
.ends {{ cell }}
