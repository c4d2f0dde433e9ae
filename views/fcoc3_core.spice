* fcoc3_core: regulator core, written by fcoc netlist from design.json
.subckt fcoc3_core VDD VSS VSET VOUT

* ladder with its servo, bias and start-up
xladder low_c low_b low_a servo high_a high_b high_c VSS fcoc3_ladder
xservo VDD VSS VSET servo high_c drv nbias fcoc3_servo
xbias VDD VSS drv ibn_a ibn_b ibn_c nbias fcoc3_bias
xstartup VDD VSS drv high_c fcoc3_startup

* blocks, each section on its tap
xblock_a VDD VSS VOUT low_a high_a ibn_a fcoc3_block_a
xblock_b VDD VSS VOUT low_b high_b ibn_b fcoc3_block_b
xblock_c VDD VSS VOUT low_c high_c ibn_c fcoc3_block_c
.ends fcoc3_core
