* fcoc3: regulator with its output capacitor, written by fcoc netlist from design.json
.subckt fcoc3 VDD VSS VSET VOUT
xcore VDD VSS VSET VOUT fcoc3_core

* output capacitor, every unit's top plate on VOUT
XC0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC7 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC8 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC9 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC10 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC11 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC12 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC13 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC14 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC15 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC16 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC17 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC18 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC19 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC20 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC21 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC22 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC23 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends fcoc3
