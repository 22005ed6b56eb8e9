* current_mirror, hand-written: a 1:4 mirror, whose sides differ by design
.subckt current_mirror REF OUT G S VSS
X0 REF G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X1 OUT G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X2 OUT G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X3 OUT G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
X4 OUT G S VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
Cw0 REF G 0.6f
Cw1 OUT G 2.4f
Cw2 REF VSS 1.1f
Cw3 OUT VSS 4.4f
Cw4 S VSS 1.2f
.ends current_mirror
