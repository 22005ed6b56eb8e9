* resistor_array, hand-written: two series groups of four units, listed out of order; the middle net of
* group B holds 0.03 fF more to VSS than the middle net of group A
.subckt resistor_array A1 A2 B1 B2 VSS
X0 VSS__label4xt0 VSS__label4xt1 VSS__label4xt2 sky130_fd_pr__res_high_po_1p41 l=7
X1 net_7_3_3_9 net_2_5_12_9__a_802_2580t0 VSS sky130_fd_pr__res_high_po_1p41 l=7
X2 net_8_8_3_9__a_1766_780t0 net_1_1_12_9 VSS sky130_fd_pr__res_high_po_1p41 l=7
X3 A1__label0xt0 net_9_1_3_9 VSS sky130_fd_pr__res_high_po_1p41 l=7
X4 B2__label3xt0 net_1_1_12_9__a_3212_2580t0 VSS sky130_fd_pr__res_high_po_1p41 l=7
X5 net_2_5_12_9 net_9_1_3_9__a_2248_780t0 VSS sky130_fd_pr__res_high_po_1p41 l=7
X6 net_4_4_12_9 B1__label2xt0 VSS sky130_fd_pr__res_high_po_1p41 l=7
X7 A2__label1xt0 net_7_3_3_9 VSS sky130_fd_pr__res_high_po_1p41 l=7
X8 net_4_4_12_9__a_1284_2580t0 net_8_8_3_9 VSS sky130_fd_pr__res_high_po_1p41 l=7
X9 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=7
Rw0 A1 A1__label0xt0 15.6
Rw1 A2 A2__label1xt0 15.6
Rw2 B1 B1__label2xt0 15.6
Rw3 B2 B2__label3xt0 15.6
Rw4 net_2_5_12_9 net_2_5_12_9__a_802_2580t0 2.1
Rw5 VSS VSS__label4xt0 3.5
Cw0 A1 B1 2.0f
Cw1 A2 B2 2.0f
Cw2 A1 VSS 0.6f
Cw3 A2 VSS 0.6f
Cw4 B1 VSS 0.6f
Cw5 B2 VSS 0.6f
Cw6 net_9_1_3_9 VSS 1.0f
Cw7 net_2_5_12_9__a_802_2580t0 VSS 1.0f
Cw8 net_7_3_3_9 VSS 1.0f
Cw9 net_4_4_12_9__a_1284_2580t0 VSS 1.0f
Cw10 net_8_8_3_9 VSS 1.03f
Cw11 net_1_1_12_9 VSS 1.0f
Cw12 net_9_1_3_9__a_2248_780t0 net_2_5_12_9 0.2f
Cw13 net_4_4_12_9 net_8_8_3_9__a_1766_780t0 0.2f
Cw14 net_9_1_3_9 net_4_4_12_9 0.1f
.ends resistor_array
