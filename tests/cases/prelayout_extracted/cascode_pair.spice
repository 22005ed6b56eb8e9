* cascode_pair, hand-written extraction for the pre-layout netlist tests
.subckt cascode_pair D1 D2 G S1 S2 VSS
X0 D1__1 G S1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 D2__1 G S2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
Rw0 D1 D1__1 7.1
Rw1 D2 D2__1 7.1
Cw0 D1 D2 3.5e-17
.ends cascode_pair
