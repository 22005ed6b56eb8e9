* latch_pair_min, hand-written: D1 to S 0.049 fF above D2 to S, with a floating net a_120_340#
.subckt latch_pair_min D1 D2 S VSS
X0 D1 D2 S VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X1 D2 D1 S VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Cw0 D1 D2 1.2f
Cw1 D1 S 0.849f
Cw2 D2 S 8.0e-16
Cw3 D1 VSS 2.49e-15
Cw4 D2 VSS 2500a
Cw5 S VSS 0.5fF
Cw6 D1 a_120_340# 0.01f
.ends latch_pair_min
