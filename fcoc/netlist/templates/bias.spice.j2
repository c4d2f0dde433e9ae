* {{ cell }}: reference currents copied from the servo's driver, written by fcoc netlist from {{ source }}
.subckt {{ cell }} VDD VSS DRV {{ references | join(" ") }} NBIAS

* one copy a block
{% for port in references %}
{{ instance("XB" ~ loop.index, port ~ " DRV VDD VDD", d["copy"]) }}
{% endfor %}

* servo tail
{{ instance("XB" ~ (references | length + 1), "NBIAS DRV VDD VDD", d["copy"]) }}
{{ instance("XB" ~ (references | length + 2), "NBIAS NBIAS VSS VSS", d.diode) }}
.ends {{ cell }}
