* slave_latch, hand-written: every net inside its budget, inner nets in lower case as Magic writes them
.subckt slave_latch CLK INP INN SB RB VDD VSS
X0 p2 CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X1 t INP p1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 t CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 VDD CLK p1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=0.5
X5 p2 INN t VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X6 p1 RB SB VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X7 RB SB p2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X8 VDD RB SB VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X9 RB SB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Cw0 CLK VSS 2.0f
Cw1 CLK INP 0.15f
Cw2 CLK INN 0.15f
Cw3 INP INN 0.05f
Cw4 INP VSS 0.4f
Cw5 INN VSS 0.45f
Cw6 SB RB 1.8f
Cw7 SB VSS 1.7f
Cw8 RB VSS 1.7f
Cw9 p1 VSS 0.8f
Cw10 p2 VSS 0.8f
Cw11 t VSS 0.7f
Cw12 p1 t 0.6f
Cw13 p2 t 0.6f
.ends slave_latch
