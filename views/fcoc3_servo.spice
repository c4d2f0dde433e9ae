* fcoc3_servo: ladder servo, written by fcoc netlist from design.json
.subckt fcoc3_servo VDD VSS VSET TAP TOP DRV NBIAS

* input pair, the tap on the diode side so that a high tap lifts DRV
XS1 diode TAP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=5 m=5
XS2 DRV VSET tail VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=5 m=5
XS3 diode diode VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4
XS4 DRV diode VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4
XS5 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2

* driver into the ladder top, Miller capacitor with its top plate on DRV
XS6 TOP DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=32 m=32
XS7 DRV TOP sky130_fd_pr__cap_mim_m3_1 w=23 l=23
.ends fcoc3_servo
