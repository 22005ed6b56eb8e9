* equalisers, hand-written: the edge case with a garbled capacitor value
.subckt equalisers X1 X2 MN MP ENB ENI VDD VSS
X0 X2 ENI X1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 X2 ENB X1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 MP ENI MN VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 ENI VSS 0.6f
Cw1 ENI X1 3.9x9e-16
Cw2 ENI 0 500a
Cw3 ENB VSS 9.5f
Cw4 ENB X2 0.501fF
Cw5 MP VSS 3.5f
Cw6 MN VSS 3.5f
Cw7 MP MN 0.9f
Cw8 X1 X2 0.9f
.ends equalisers
