v {xschem version=3.4.7 file_version=1.2}
# Written by xschem/variants.py from the Python primitive. Do not edit by hand.
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/variants.py from the Python primitive. Do not edit by hand.} -320 -280 0 0 0.3 0.3 {}
T {Finger order DABABD with the dummies D left out, W 2 um, L 0.5 um.} -320 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} -320 -100 0 0 {name=p1 lab=D1}
C {devices/iopin.sym} -320 -60 0 0 {name=p2 lab=D2}
C {devices/ipin.sym} -320 -20 0 0 {name=p3 lab=G1}
C {devices/ipin.sym} -320 20 0 0 {name=p4 lab=G2}
C {devices/iopin.sym} -320 60 0 0 {name=p5 lab=S}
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
N 20 -30 20 -80 {lab=D1}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l3 sig_type=std_logic lab=D1}
N 20 30 20 80 {lab=S}
C {devices/lab_pin.sym} 20 80 0 0 {name=l4 sig_type=std_logic lab=S}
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
C {devices/lab_pin.sym} 140 0 0 0 {name=l5 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 180 -30 180 -80 {lab=D2}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l7 sig_type=std_logic lab=D2}
N 180 30 180 80 {lab=S}
C {devices/lab_pin.sym} 180 80 0 0 {name=l8 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 300 0 0 0 {name=l9 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 340 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 340 -30 340 -80 {lab=D1}
C {devices/lab_pin.sym} 340 -80 0 0 {name=l11 sig_type=std_logic lab=D1}
N 340 30 340 80 {lab=S}
C {devices/lab_pin.sym} 340 80 0 0 {name=l12 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 0 0 0 {name=M4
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
C {devices/lab_pin.sym} 460 0 0 0 {name=l13 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 500 -30 500 -80 {lab=D2}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l15 sig_type=std_logic lab=D2}
N 500 30 500 80 {lab=S}
C {devices/lab_pin.sym} 500 80 0 0 {name=l16 sig_type=std_logic lab=S}
