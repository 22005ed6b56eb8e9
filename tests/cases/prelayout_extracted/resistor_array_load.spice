* resistor_array_load, hand-written extraction for the pre-layout netlist tests
.subckt resistor_array_load A1 A2 B1 B2 VSS
X0 A1__1 A2 VSS sky130_fd_pr__res_high_po_1p41 l=12
X1 B1__1 B2 VSS sky130_fd_pr__res_high_po_1p41 l=12
Rw0 A1 A1__1 2.5
Rw1 B1 B1__1 2.5
Cw0 A2 VSS 1.2e-16
Cw1 B2 VSS 1.2e-16
.ends resistor_array_load
