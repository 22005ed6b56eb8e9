* diff_pair_input, hand-written extraction for the pre-layout netlist tests
.subckt diff_pair_input D1 D2 G1 G2 S VSS
X0 D1 G1__1 S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X1 D2 G2__1 S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
Rw0 G1 G1__1 48.0
Rw1 G2 G2__1 48.0
Cw0 G1 VSS 2.1e-16
.ends diff_pair_input
