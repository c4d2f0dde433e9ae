* {{ cell }}: threshold ladder, written by fcoc netlist from {{ source }}
.subckt {{ cell }} {{ ports | join(" ") }} VSS
{% for section in sections %}
{% for bar in range(section.bars) %}
XR{{ loop.index0 }}_{{ section.top }} {{ node(section, bar, "low") }} {{ node(section, bar, "high") }} VSS {{ model }} l={{ section.length }}
{% endfor %}
{% endfor %}
.ends {{ cell }}
