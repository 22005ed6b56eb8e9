* current_mirror_tail, hand-written extraction for the pre-layout netlist tests
.subckt current_mirror_tail REF OUT G S VSS
X0 OUT G__1 S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 REF G__1 S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Rw0 G G__1 12.0
Cw0 G VSS 1.5e-16
.ends current_mirror_tail
