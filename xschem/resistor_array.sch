v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -320 -100 0 0 {name=p1 lab=A1}
C {devices/iopin.sym} -320 -60 0 0 {name=p2 lab=A2}
C {devices/iopin.sym} -320 -20 0 0 {name=p3 lab=B1}
C {devices/iopin.sym} -320 20 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} -320 60 0 0 {name=p5 lab=VSS}
N 0 -60 0 -30 {lab=A1}
N 0 30 0 50 {lab=A_1}
N 0 50 0 70 {lab=A_1}
N 0 130 0 150 {lab=A_2}
N 0 150 0 170 {lab=A_2}
N 0 230 0 250 {lab=A_3}
N 0 250 0 270 {lab=A_3}
N 0 330 0 360 {lab=A2}
N 240 -60 240 -30 {lab=B1}
N 240 30 240 50 {lab=B_1}
N 240 50 240 70 {lab=B_1}
N 240 130 240 150 {lab=B_2}
N 240 150 240 170 {lab=B_2}
N 240 230 240 250 {lab=B_3}
N 240 250 240 270 {lab=B_3}
N 240 330 240 360 {lab=B2}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 2 0 {name=R1
L=7
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 100 2 0 {name=R2
L=7
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 200 2 0 {name=R3
L=7
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 300 2 0 {name=R4
L=7
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 300 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l5 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 0 50 0 0 {name=l6 sig_type=std_logic lab=A_1}
C {devices/lab_pin.sym} 0 150 0 0 {name=l7 sig_type=std_logic lab=A_2}
C {devices/lab_pin.sym} 0 250 0 0 {name=l8 sig_type=std_logic lab=A_3}
C {devices/lab_pin.sym} 0 360 0 0 {name=l9 sig_type=std_logic lab=A2}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 0 2 0 {name=R5
L=7
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 260 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 100 2 0 {name=R6
L=7
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 260 100 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 200 2 0 {name=R7
L=7
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 260 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 300 2 0 {name=R8
L=7
model=res_high_po_1p41
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 260 300 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l14 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 240 50 0 0 {name=l15 sig_type=std_logic lab=B_1}
C {devices/lab_pin.sym} 240 150 0 0 {name=l16 sig_type=std_logic lab=B_2}
C {devices/lab_pin.sym} 240 250 0 0 {name=l17 sig_type=std_logic lab=B_3}
C {devices/lab_pin.sym} 240 360 0 0 {name=l18 sig_type=std_logic lab=B2}
