* fcoc3_bias: reference currents copied from the servo's driver, written by fcoc netlist from design.json
.subckt fcoc3_bias VDD VSS DRV IBN_A IBN_B IBN_C NBIAS

* one copy a block
XB1 IBN_A DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=8 m=8 ad=0.28 as=0.3525 pd=2.28 ps=2.853
XB2 IBN_B DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=8 m=8 ad=0.28 as=0.3525 pd=2.28 ps=2.853
XB3 IBN_C DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=8 m=8 ad=0.28 as=0.3525 pd=2.28 ps=2.853

* servo tail
XB4 NBIAS DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=8 m=8 ad=0.28 as=0.3525 pd=2.28 ps=2.853
XB5 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
.ends fcoc3_bias
