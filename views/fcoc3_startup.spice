* fcoc3_startup: start-up of the servo and bias, written by fcoc netlist from design.json
.subckt fcoc3_startup VDD VSS DRV TOP

* pull-down on DRV while the bias is dead
XU1 DRV su VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XU2 mid VSS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.57 as=0.57 pd=4.57 ps=4.57
XU3 su sense mid VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XU4 su sense VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.57 as=0.57 pd=4.57 ps=4.57

* a copy of the bias current lifts sense; with DRV high and the ladder top low it is pulled down
XU5 sense DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XU6 sense DRV TOP VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
.ends fcoc3_startup
