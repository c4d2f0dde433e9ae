* fcoc3_bias: reference currents copied from the servo's driver, written by fcoc netlist from design.json
.subckt fcoc3_bias VDD VSS DRV IBN_A IBN_B IBN_C NBIAS

* one copy a block
XB1 IBN_A DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=8 m=8
XB2 IBN_B DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=8 m=8
XB3 IBN_C DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=8 m=8

* servo tail
XB4 NBIAS DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=8 m=8
XB5 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends fcoc3_bias
