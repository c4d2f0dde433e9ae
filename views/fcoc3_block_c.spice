* fcoc3_block_c: one regulator block, written by fcoc netlist from design.json
.subckt fcoc3_block_c VDD VSS VOUT VLOW VHIGH IBN

* bias
XB0 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XC5 tail_c IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XD9 tail_d IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.28 as=0.57 pd=2.28 ps=4.57

* charge comparator
XC1 load_c VLOW tail_c VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.28 as=0.57 pd=2.28 ps=4.57
XC2 gate_n VOUT tail_c VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.28 as=0.57 pd=2.28 ps=4.57
XC3 load_c load_c VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.28 as=0.57 pd=2.28 ps=4.57
XC4 gate_n load_c VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=2 m=2 ad=0.28 as=0.57 pd=2.28 ps=4.57
XCN VSS gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 mult=2 m=2 ad=0.28 as=0.57 pd=2.28 ps=4.57

* discharge comparator, its tail lifted by a copy of the VOUT side
XD1 load_h VHIGH tail_d VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.28 as=0.57 pd=2.28 ps=4.57
XD2 load_o VOUT tail_d VSS sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2 ad=0.28 as=0.57 pd=2.28 ps=4.57
XD3 load_h load_h VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=6 m=6 ad=0.28 as=0.3767 pd=2.28 ps=3.043
XD4 load_o load_o VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=6 m=6 ad=0.28 as=0.3767 pd=2.28 ps=3.043
XD5 gate_p load_h VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=6 m=6 ad=0.28 as=0.3767 pd=2.28 ps=3.043
XD6 mirror_d load_o VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 mult=6 m=6 ad=0.28 as=0.3767 pd=2.28 ps=3.043
XD7 mirror_d mirror_d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XD8 gate_p mirror_d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XDA tail_d mirror_d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.57 as=0.57 pd=4.57 ps=4.57
XCC VDD gate_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 mult=3 m=3 ad=0.3767 as=0.3767 pd=3.043 ps=3.043

* gate_p clamp, resting just above VOUT, each pfet in a well tied to its source
XR1 clamp_g clamp_g VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=1 mult=3 m=3 ad=0.3767 as=0.3767 pd=3.043 ps=3.043
XR2 clamp_g IBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.57 as=0.57 pd=4.57 ps=4.57
XR3 VSS clamp_g gate_p gate_p sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.57 as=0.57 pd=4.57 ps=4.57

* output devices
XN VDD gate_n VOUT VOUT sky130_fd_pr__nfet_01v8 w=7 l=0.15 mult=19 m=19 ad=1.0334 as=1.0334 pd=7.664 ps=7.664
XP VSS gate_p VOUT VOUT sky130_fd_pr__pfet_01v8 w=2 l=0.15 mult=3 m=3 ad=0.3767 as=0.3767 pd=3.043 ps=3.043
.ends fcoc3_block_c
