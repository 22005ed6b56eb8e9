* resistor_array_bias, hand-written extraction for the pre-layout netlist tests
.subckt resistor_array_bias A1 A2 VSS
X0 A1 net_1 VSS sky130_fd_pr__res_high_po_0p35 l=20
X1 net_1 A2 VSS sky130_fd_pr__res_high_po_0p35 l=20
Cw0 net_1 VSS 4.0e-17
.ends resistor_array_bias
