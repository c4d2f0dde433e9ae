* fcoc3_servo: ladder servo, written by fcoc netlist from design.json
.subckt fcoc3_servo VDD VSS VSET TAP TOP DRV NBIAS

* input pair, the tap on the diode side so that a high tap lifts DRV; the gate capacitor on the tap
* keeps the comparators' kicks through the ladder off the pair, which rectified them into an offset
XS1 x1 TAP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 mult=2 m=2 ad=0.28 as=0.57 pd=2.28 ps=4.57
XS2 x2 VSET tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 mult=2 m=2 ad=0.28 as=0.57 pd=2.28 ps=4.57
XS5 tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=6 m=6 ad=0.28 as=0.3767 pd=2.28 ps=3.043
XS14 VSS TAP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=3 m=3 ad=0.3767 as=0.3767 pd=3.043 ps=3.043

* common-gate buffer on both sides, its gate a diode above the tail
XS8 diode vcn x1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=10 m=10 ad=0.28 as=0.338 pd=2.28 ps=2.738
XS9 DRV vcn x2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 mult=10 m=10 ad=0.28 as=0.338 pd=2.28 ps=2.738
XS10 vcn vcn tail VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.57 as=0.57 pd=4.57 ps=4.57
XS11 vcn DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=18 m=18 ad=0.28 as=0.3122 pd=2.28 ps=2.534

* mirror load; the gate capacitor on its diode draws a supply ramp's current through XS3, which XS4
* hands to DRV for the capacitance that DRV has to the nets that stay still
XS3 diode diode VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=9 m=9 ad=0.3122 as=0.3122 pd=2.534 ps=2.534
XS4 DRV diode VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 mult=9 m=9 ad=0.3122 as=0.3122 pd=2.534 ps=2.534
XS12 VSS diode VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=3 m=3 ad=0.3767 as=0.3767 pd=3.043 ps=3.043

* driver into the ladder top, compensated through the buffer's source so that DRV follows VDD; the
* gate capacitor to VDD damps the inner loop through the buffer
XS6 TOP DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 mult=32 m=32 ad=0.28 as=0.2981 pd=2.28 ps=2.423
XS13 VDD DRV VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 mult=8 m=8 ad=0.28 as=0.3525 pd=2.28 ps=2.853
XS7 x2 TOP sky130_fd_pr__cap_mim_m3_1 w=42 l=42
.ends fcoc3_servo
