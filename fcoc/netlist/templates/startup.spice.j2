* {{ cell }}: start-up of the servo and bias, written by fcoc netlist from {{ source }}
.subckt {{ cell }} VDD VSS DRV TOP

* pull-down on DRV while the bias is dead
{{ instance("XU1", "DRV su VSS VSS", d.pull_down) }}
{{ instance("XU2", "mid VSS VDD VDD", d.pull_up) }}
{{ instance("XU3", "su sense mid VDD", d.switch) }}
{{ instance("XU4", "su sense VSS VSS", d.release) }}

* a copy of the bias current lifts sense; with DRV high and the ladder top low it is pulled down
{{ instance("XU5", "sense DRV VDD VDD", d.sense) }}
{{ instance("XU6", "sense DRV TOP VSS", d.sense_reset) }}
.ends {{ cell }}
