v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -320 -100 0 0 {name=p1 lab=D1}
C {devices/iopin.sym} -320 -60 0 0 {name=p2 lab=D2}
C {devices/iopin.sym} -320 -20 0 0 {name=p3 lab=S}
C {devices/iopin.sym} -320 20 0 0 {name=p4 lab=VSS}
N 20 -80 20 -30 {lab=D1}
N 180 -80 180 -30 {lab=D1}
N 340 -80 340 -30 {lab=D1}
N 500 -80 500 -30 {lab=D1}
N 20 -80 180 -80 {lab=D1}
N 180 -80 340 -80 {lab=D1}
N 340 -80 500 -80 {lab=D1}
N -40 -80 20 -80 {lab=D1}
N 740 -80 740 -30 {lab=D2}
N 900 -80 900 -30 {lab=D2}
N 1060 -80 1060 -30 {lab=D2}
N 1220 -80 1220 -30 {lab=D2}
N 740 -80 900 -80 {lab=D2}
N 900 -80 1060 -80 {lab=D2}
N 1060 -80 1220 -80 {lab=D2}
N 680 -80 740 -80 {lab=D2}
N 20 30 20 80 {lab=S}
N 180 30 180 80 {lab=S}
N 340 30 340 80 {lab=S}
N 500 30 500 80 {lab=S}
N 740 30 740 80 {lab=S}
N 900 30 900 80 {lab=S}
N 1060 30 1060 80 {lab=S}
N 1220 30 1220 80 {lab=S}
N 20 80 180 80 {lab=S}
N 180 80 340 80 {lab=S}
N 340 80 500 80 {lab=S}
N 500 80 740 80 {lab=S}
N 740 80 900 80 {lab=S}
N 900 80 1060 80 {lab=S}
N 1060 80 1220 80 {lab=S}
N -40 80 20 80 {lab=S}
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=D2}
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
C {devices/lab_pin.sym} 140 0 0 0 {name=l3 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 180 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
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
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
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
C {devices/lab_pin.sym} 460 0 0 0 {name=l7 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 500 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 -80 0 0 {name=l9 sig_type=std_logic lab=D1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 0 0 0 {name=M5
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
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 740 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 880 0 0 0 {name=M6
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
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 900 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 0 0 0 {name=M7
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
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M8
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
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l18 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -40 80 0 0 {name=l19 sig_type=std_logic lab=S}
