v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -100 -20 -40 {lab=SB}
N -20 -40 -20 20 {lab=SB}
N -80 -40 -20 -40 {lab=SB}
N 20 -70 20 -40 {lab=Q}
N 20 -40 20 -10 {lab=Q}
N 260 -70 260 -40 {lab=Q}
N 260 -40 20 -40 {lab=Q}
N 20 50 20 70 {lab=N1}
N 20 70 20 90 {lab=N1}
N 300 -100 300 0 {lab=QB}
N 300 0 300 120 {lab=QB}
N 300 120 60 120 {lab=QB}
N 820 -100 820 -40 {lab=RB}
N 820 -40 820 20 {lab=RB}
N 880 -40 820 -40 {lab=RB}
N 780 -70 780 -40 {lab=QB}
N 780 -40 780 -10 {lab=QB}
N 540 -70 540 -40 {lab=QB}
N 540 -40 780 -40 {lab=QB}
N 780 50 780 70 {lab=N2}
N 780 70 780 90 {lab=N2}
N 500 -100 500 -40 {lab=Q}
N 500 -40 500 120 {lab=Q}
N 500 120 740 120 {lab=Q}
N 260 -40 400 -40 {lab=Q}
N 400 -40 500 -40 {lab=Q}
N 540 -40 540 0 {lab=QB}
N 540 0 400 0 {lab=QB}
N 400 0 300 0 {lab=QB}
N -80 -160 20 -160 {lab=VDD}
N 20 -160 260 -160 {lab=VDD}
N 260 -160 540 -160 {lab=VDD}
N 540 -160 780 -160 {lab=VDD}
N 20 -160 20 -130 {lab=VDD}
N 260 -160 260 -130 {lab=VDD}
N 540 -160 540 -130 {lab=VDD}
N 780 -160 780 -130 {lab=VDD}
N -80 180 20 180 {lab=VSS}
N 20 180 780 180 {lab=VSS}
N 20 150 20 180 {lab=VSS}
N 780 150 780 180 {lab=VSS}
C {devices/ipin.sym} -420 -200 0 0 {name=p1 lab=SB}
C {devices/ipin.sym} -420 -160 0 0 {name=p2 lab=RB}
C {devices/opin.sym} -420 -120 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -420 -80 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -420 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -420 0 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -100 0 0 {name=MP1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -100 0 1 {name=MP2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 20 0 0 {name=MN1
L=0.5
W=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 120 0 1 {name=MN2
L=0.5
W=1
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
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 20 70 0 1 {name=l2 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -100 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 20 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 120 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -100 0 0 {name=MP4
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -100 0 1 {name=MP3
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 20 0 1 {name=MN3
L=0.5
W=1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 120 0 0 {name=MN4
L=0.5
W=1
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
C {devices/lab_pin.sym} 880 -40 0 1 {name=l7 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} 780 70 0 0 {name=l8 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 20 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 120 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -40 0 1 {name=l13 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 400 0 0 1 {name=l14 sig_type=std_logic lab=QB}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 180 0 0 {name=l16 sig_type=std_logic lab=VSS}
