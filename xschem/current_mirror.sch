v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The reference is two units and the output eight, for a ratio of 1:4.} -320 -240 0 0 0.3 0.3 {}
C {devices/iopin.sym} -320 -100 0 0 {name=p1 lab=REF}
C {devices/iopin.sym} -320 -60 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -320 -20 0 0 {name=p3 lab=G}
C {devices/iopin.sym} -320 20 0 0 {name=p4 lab=S}
C {devices/iopin.sym} -320 60 0 0 {name=p5 lab=VSS}
N 20 -80 20 -30 {lab=REF}
N 180 -80 180 -30 {lab=REF}
N 20 -80 180 -80 {lab=REF}
N -40 -80 20 -80 {lab=REF}
N 420 -80 420 -30 {lab=OUT}
N 580 -80 580 -30 {lab=OUT}
N 740 -80 740 -30 {lab=OUT}
N 900 -80 900 -30 {lab=OUT}
N 1060 -80 1060 -30 {lab=OUT}
N 1220 -80 1220 -30 {lab=OUT}
N 1380 -80 1380 -30 {lab=OUT}
N 1540 -80 1540 -30 {lab=OUT}
N 420 -80 580 -80 {lab=OUT}
N 580 -80 740 -80 {lab=OUT}
N 740 -80 900 -80 {lab=OUT}
N 900 -80 1060 -80 {lab=OUT}
N 1060 -80 1220 -80 {lab=OUT}
N 1220 -80 1380 -80 {lab=OUT}
N 1380 -80 1540 -80 {lab=OUT}
N 360 -80 420 -80 {lab=OUT}
N 20 30 20 80 {lab=S}
N 180 30 180 80 {lab=S}
N 420 30 420 80 {lab=S}
N 580 30 580 80 {lab=S}
N 740 30 740 80 {lab=S}
N 900 30 900 80 {lab=S}
N 1060 30 1060 80 {lab=S}
N 1220 30 1220 80 {lab=S}
N 1380 30 1380 80 {lab=S}
N 1540 30 1540 80 {lab=S}
N 20 80 180 80 {lab=S}
N 180 80 420 80 {lab=S}
N 420 80 580 80 {lab=S}
N 580 80 740 80 {lab=S}
N 740 80 900 80 {lab=S}
N 900 80 1060 80 {lab=S}
N 1060 80 1220 80 {lab=S}
N 1220 80 1380 80 {lab=S}
N 1380 80 1540 80 {lab=S}
N -40 80 20 80 {lab=S}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=2
W=4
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
L=2
W=4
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
C {devices/lab_pin.sym} -40 -80 0 0 {name=l5 sig_type=std_logic lab=REF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M3
L=2
W=4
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
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 420 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 0 0 0 {name=M4
L=2
W=4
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
C {devices/lab_pin.sym} 540 0 0 0 {name=l8 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 580 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=M5
L=2
W=4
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
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 740 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=M6
L=2
W=4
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
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 900 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=M7
L=2
W=4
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
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M8
L=2
W=4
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
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1360 0 0 0 {name=M9
L=2
W=4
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
C {devices/lab_pin.sym} 1340 0 0 0 {name=l18 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1520 0 0 0 {name=M10
L=2
W=4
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
C {devices/lab_pin.sym} 1500 0 0 0 {name=l20 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -80 0 0 {name=l22 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -40 80 0 0 {name=l23 sig_type=std_logic lab=S}
