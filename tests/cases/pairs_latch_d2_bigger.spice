* latch_pair_min, hand-written: D2 to S 0.051 fF above D1 to S, the past case with its sides swapped
.subckt latch_pair_min D1 D2 S VSS
X0 D1 D2 S VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X1 D2 D1 S VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Cw0 D1 D2 1.2e-15
Cw1 D1 S 8.0e-16
Cw2 D2 S 8.51e-16
Cw3 D1 VSS 2.5e-15
Cw4 D2 VSS 2.49e-15
Cw5 S VSS 5.0e-16
.ends latch_pair_min
