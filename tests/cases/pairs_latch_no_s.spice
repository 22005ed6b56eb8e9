* latch_pair_min, hand-written with the source net left out, so port S of the schematic is missing
.subckt latch_pair_min D1 D2 VSS
X0 D1 D2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
X1 D2 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
Cw0 D1 D2 1.2f
Cw1 D1 VSS 2.49e-15
Cw2 D2 VSS 2500a
.ends latch_pair_min
