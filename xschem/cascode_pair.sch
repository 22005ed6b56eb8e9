v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -80 20 -30 {lab=D1}
N 180 -80 180 -30 {lab=D1}
N 20 -80 180 -80 {lab=D1}
N -40 -80 20 -80 {lab=D1}
N 20 30 20 80 {lab=S1}
N 180 30 180 80 {lab=S1}
N 20 80 180 80 {lab=S1}
N -40 80 20 80 {lab=S1}
N 420 -80 420 -30 {lab=D2}
N 580 -80 580 -30 {lab=D2}
N 420 -80 580 -80 {lab=D2}
N 580 -80 640 -80 {lab=D2}
N 420 30 420 80 {lab=S2}
N 580 30 580 80 {lab=S2}
N 420 80 580 80 {lab=S2}
N 580 80 640 80 {lab=S2}
C {devices/iopin.sym} -320 -100 0 0 {name=p1 lab=D1}
C {devices/iopin.sym} -320 -60 0 0 {name=p2 lab=D2}
C {devices/ipin.sym} -320 -20 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -320 20 0 0 {name=p4 lab=S1}
C {devices/iopin.sym} -320 60 0 0 {name=p5 lab=S2}
C {devices/iopin.sym} -320 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 0 0 0 {name=M2
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 140 0 0 0 {name=l3 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 180 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M3
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=l5 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 0 0 0 {name=M4
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 540 0 0 0 {name=l7 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l9 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 640 -80 0 1 {name=l10 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -40 80 0 0 {name=l11 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 640 80 0 1 {name=l12 sig_type=std_logic lab=S2}
