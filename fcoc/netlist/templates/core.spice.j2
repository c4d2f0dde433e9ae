* {{ cell }}: regulator core, written by fcoc netlist from {{ source }}
.subckt {{ cell }} VDD VSS VSET VOUT

* ladder with its servo, bias and start-up
xladder {{ taps | join(" ") }} VSS {{ name }}_ladder
xservo VDD VSS VSET servo {{ top }} drv nbias {{ name }}_servo
xbias VDD VSS drv {{ references | map("lower") | join(" ") }} nbias {{ name }}_bias
xstartup VDD VSS drv {{ top }} {{ name }}_startup

* blocks, each section on its tap
{% for block in blocks %}
xblock_{{ block.name }} VDD VSS VOUT {{ block.vlow }} {{ block.vhigh }} ibn_{{ block.name }} {{ name }}_block_{{ block.name }}
{% endfor %}
.ends {{ cell }}
