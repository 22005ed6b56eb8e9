* equalisers, hand-written: the ENI label lost, so that its net is a_96_310# and ENI is no port
.subckt equalisers X1 X2 MN MP ENB VDD VSS
X0 X2 a_96_310# X1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 X2 ENB X1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 MP a_96_310# MN VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 a_96_310# VSS 1.2f
Cw1 ENB VSS 1.0f
Cw2 MP VSS 1.3f
Cw3 MN VSS 1.3f
Cw4 MP MN 0.2f
.ends equalisers
