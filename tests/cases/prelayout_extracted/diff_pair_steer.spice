* diff_pair_steer, hand-written extraction for the pre-layout netlist tests
.subckt diff_pair_steer D1 D2 G1 G2 S VSS
X0 D1 G1 S__1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 D2 G2 S__1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
Rw0 S S__1 3.3
Cw0 S VSS 9.0e-17
.ends diff_pair_steer
