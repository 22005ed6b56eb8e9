* latch_pair, hand-written extraction for the pre-layout netlist tests
.subckt latch_pair D1 D2 S VSS
X0 D1 D2__1 S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X1 D2 D1__1 S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
Rw0 D1 D1__1 9.4
Rw1 D2 D2__1 9.4
Cw0 D1 D2 6.0e-17
.ends latch_pair
