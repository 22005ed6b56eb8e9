v {xschem version=3.4.7 file_version=1.2}
# Written by xschem/variants.py from the Python primitive. Do not edit by hand.
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/variants.py from the Python primitive. Do not edit by hand.} -320 -280 0 0 0.3 0.3 {}
T {Unit order DABABBBAAABABD with the dummies D left out, series groups, L 5.4 um.} -320 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} -320 -100 0 0 {name=p1 lab=A1}
C {devices/iopin.sym} -320 -60 0 0 {name=p2 lab=A2}
C {devices/iopin.sym} -320 -20 0 0 {name=p3 lab=B1}
C {devices/iopin.sym} -320 20 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} -320 60 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 2 0 {name=R1
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 0 -30 0 -60 {lab=A1}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l2 sig_type=std_logic lab=A1}
N 0 30 0 60 {lab=A_1}
C {devices/lab_pin.sym} 0 60 0 0 {name=l3 sig_type=std_logic lab=A_1}
C {sky130_fd_pr/res_high_po_0p69.sym} 160 0 2 0 {name=R7
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 180 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 160 -30 160 -60 {lab=B1}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l5 sig_type=std_logic lab=B1}
N 160 30 160 60 {lab=B_1}
C {devices/lab_pin.sym} 160 60 0 0 {name=l6 sig_type=std_logic lab=B_1}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 0 2 0 {name=R2
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 340 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 320 -30 320 -60 {lab=A_1}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l8 sig_type=std_logic lab=A_1}
N 320 30 320 60 {lab=A_2}
C {devices/lab_pin.sym} 320 60 0 0 {name=l9 sig_type=std_logic lab=A_2}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 0 2 0 {name=R8
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 480 -30 480 -60 {lab=B_1}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l11 sig_type=std_logic lab=B_1}
N 480 30 480 60 {lab=B_2}
C {devices/lab_pin.sym} 480 60 0 0 {name=l12 sig_type=std_logic lab=B_2}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 0 2 0 {name=R9
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 660 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 640 -30 640 -60 {lab=B_2}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l14 sig_type=std_logic lab=B_2}
N 640 30 640 60 {lab=B_3}
C {devices/lab_pin.sym} 640 60 0 0 {name=l15 sig_type=std_logic lab=B_3}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 2 0 {name=R10
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 800 -30 800 -60 {lab=B_3}
C {devices/lab_pin.sym} 800 -60 0 0 {name=l17 sig_type=std_logic lab=B_3}
N 800 30 800 60 {lab=B_4}
C {devices/lab_pin.sym} 800 60 0 0 {name=l18 sig_type=std_logic lab=B_4}
C {sky130_fd_pr/res_high_po_0p69.sym} 960 0 2 0 {name=R3
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 980 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 960 -30 960 -60 {lab=A_2}
C {devices/lab_pin.sym} 960 -60 0 0 {name=l20 sig_type=std_logic lab=A_2}
N 960 30 960 60 {lab=A_3}
C {devices/lab_pin.sym} 960 60 0 0 {name=l21 sig_type=std_logic lab=A_3}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 0 2 0 {name=R4
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1120 -30 1120 -60 {lab=A_3}
C {devices/lab_pin.sym} 1120 -60 0 0 {name=l23 sig_type=std_logic lab=A_3}
N 1120 30 1120 60 {lab=A_4}
C {devices/lab_pin.sym} 1120 60 0 0 {name=l24 sig_type=std_logic lab=A_4}
C {sky130_fd_pr/res_high_po_0p69.sym} 1280 0 2 0 {name=R5
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 1280 -30 1280 -60 {lab=A_4}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l26 sig_type=std_logic lab=A_4}
N 1280 30 1280 60 {lab=A_5}
C {devices/lab_pin.sym} 1280 60 0 0 {name=l27 sig_type=std_logic lab=A_5}
C {sky130_fd_pr/res_high_po_0p69.sym} 1440 0 2 0 {name=R11
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1440 -30 1440 -60 {lab=B_4}
C {devices/lab_pin.sym} 1440 -60 0 0 {name=l29 sig_type=std_logic lab=B_4}
N 1440 30 1440 60 {lab=B_5}
C {devices/lab_pin.sym} 1440 60 0 0 {name=l30 sig_type=std_logic lab=B_5}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 0 2 0 {name=R6
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 1600 -30 1600 -60 {lab=A_5}
C {devices/lab_pin.sym} 1600 -60 0 0 {name=l32 sig_type=std_logic lab=A_5}
N 1600 30 1600 60 {lab=A2}
C {devices/lab_pin.sym} 1600 60 0 0 {name=l33 sig_type=std_logic lab=A2}
C {sky130_fd_pr/res_high_po_0p69.sym} 1760 0 2 0 {name=R12
L=5.4
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1760 -30 1760 -60 {lab=B_5}
C {devices/lab_pin.sym} 1760 -60 0 0 {name=l35 sig_type=std_logic lab=B_5}
N 1760 30 1760 60 {lab=B2}
C {devices/lab_pin.sym} 1760 60 0 0 {name=l36 sig_type=std_logic lab=B2}
