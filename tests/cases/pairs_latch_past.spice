* latch_pair_min, hand-written in pieces: D1 to S 0.051 fF above D2 to S, past the 0.05 fF limit
.subckt latch_pair_min D1 D2 S VSS
X0 D1__label0xt0 D2__label1xt0 S__label2xt0 VSS__label3xt0 sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
X1 D2__label1xt1 D1__label0xt1 S__label2xt1 VSS__label3xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.5
Rw0 D1 D1__label0xt0 12.5
Rw1 D1 D1__label0xt1 12.5
Rw2 D2 D2__label1xt0 12.5
Rw3 D2 D2__label1xt1 12.5
Rw4 S S__label2xt0 8.1
Rw5 S S__label2xt1 8.1
Rw6 VSS VSS__label3xt0 3.3
Rw7 VSS VSS__label3xt1 3.3
Cw0 D1__label0xt0 D2__label1xt0 1.2e-15
Cw1 D1__label0xt0 S__label2xt0 5.0e-16
Cw2 D1__label0xt1 S__label2xt1 3.51e-16
Cw3 D2__label1xt0 S__label2xt0 8.0e-16
Cw4 D1__label0xt1 VSS 2.49e-15
Cw5 D2__label1xt1 VSS 1.5e-15
Cw6 D2__label1xt0 0 1.0e-15
Cw7 S__label2xt1 VSS 5.0e-16
Cw8 D1__label0xt0 D1__label0xt1 4.0e-15
.ends latch_pair_min
