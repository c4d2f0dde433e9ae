* fcoc3_ladder: threshold ladder, written by fcoc netlist from design.json
.subckt fcoc3_ladder low_c low_b low_a servo high_a high_b high_c VSS
XR0_low_c VSS low_c_0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR1_low_c low_c_0 low_c_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR2_low_c low_c_1 low_c_2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR3_low_c low_c_2 low_c_3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR4_low_c low_c_3 low_c_4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR5_low_c low_c_4 low_c_5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR6_low_c low_c_5 low_c_6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR7_low_c low_c_6 low_c_7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR8_low_c low_c_7 low_c_8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR9_low_c low_c_8 low_c_9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR10_low_c low_c_9 low_c_10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR11_low_c low_c_10 low_c_11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR12_low_c low_c_11 low_c VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.405
XR0_low_b low_c low_b VSS sky130_fd_pr__res_xhigh_po_0p35 l=16.3
XR0_low_a low_b low_a VSS sky130_fd_pr__res_xhigh_po_0p35 l=16.3
XR0_servo low_a servo VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.875
XR0_high_a servo high_a VSS sky130_fd_pr__res_xhigh_po_0p35 l=10.875
XR0_high_b high_a high_b VSS sky130_fd_pr__res_xhigh_po_0p35 l=16.3
XR0_high_c high_b high_c VSS sky130_fd_pr__res_xhigh_po_0p35 l=16.3
.ends fcoc3_ladder
