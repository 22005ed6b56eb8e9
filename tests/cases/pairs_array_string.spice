* resistor_array_string, hand-written: one series string of eight units, listed out of order; the first net
* from A1 holds 0.05 fF more to VSS than the first net from A2
.subckt resistor_array_string A1 A2 VSS
X0 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=3
X1 net_6_6_2_9 net_1_5_7_9 VSS sky130_fd_pr__res_high_po_0p69 l=3
X2 net_8_1_2_9 net_5_4_7_9 VSS sky130_fd_pr__res_high_po_0p69 l=3
X3 net_3_2_7_9 A1 VSS sky130_fd_pr__res_high_po_0p69 l=3
X4 net_2_8_7_9 net_6_6_2_9 VSS sky130_fd_pr__res_high_po_0p69 l=3
X5 A2 net_5_4_7_9 VSS sky130_fd_pr__res_high_po_0p69 l=3
X6 net_9_9_2_9 net_3_2_7_9 VSS sky130_fd_pr__res_high_po_0p69 l=3
X7 net_1_5_7_9 net_9_9_2_9 VSS sky130_fd_pr__res_high_po_0p69 l=3
X8 net_2_8_7_9 net_8_1_2_9 VSS sky130_fd_pr__res_high_po_0p69 l=3
X9 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=3
Cw0 A1 VSS 0.6f
Cw1 A2 VSS 0.6f
Cw2 A1 net_3_2_7_9 0.2f
Cw3 A2 net_5_4_7_9 0.2f
Cw4 net_3_2_7_9 VSS 0.95f
Cw5 net_9_9_2_9 VSS 0.9f
Cw6 net_1_5_7_9 VSS 0.9f
Cw7 net_6_6_2_9 VSS 0.9f
Cw8 net_2_8_7_9 VSS 0.9f
Cw9 net_8_1_2_9 VSS 0.9f
Cw10 net_5_4_7_9 VSS 0.9f
Cw11 net_3_2_7_9 net_9_9_2_9 0.2f
Cw12 net_9_9_2_9 net_1_5_7_9 0.2f
Cw13 net_1_5_7_9 net_6_6_2_9 0.2f
Cw14 net_6_6_2_9 net_2_8_7_9 0.2f
Cw15 net_2_8_7_9 net_8_1_2_9 0.2f
Cw16 net_8_1_2_9 net_5_4_7_9 0.2f
.ends resistor_array_string
