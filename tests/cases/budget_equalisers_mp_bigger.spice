* equalisers, hand-written: MP 0.32 fF above MN in total, past the 0.3 fF difference
.subckt equalisers X1 X2 MN MP ENB ENI VDD VSS
X0 X2 ENI X1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 X2 ENB X1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 MP ENI MN VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 ENI VSS 0.5f
Cw1 ENB VSS 1.0f
Cw2 MP VSS 1.62f
Cw3 MN VSS 1.3f
Cw4 MP MN 0.2f
Cw5 X1 X2 0.9f
.ends equalisers
