v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -170 -160 -150 {lab=SB}
N -160 -150 -160 -110 {lab=SB}
N 160 -170 160 -130 {lab=RB}
N 160 -130 160 -110 {lab=RB}
N -120 -200 -120 -130 {lab=RB}
N -120 -130 -120 -80 {lab=RB}
N 120 -200 120 -150 {lab=SB}
N 120 -150 120 -80 {lab=SB}
N -160 -150 120 -150 {lab=SB}
N -120 -130 160 -130 {lab=RB}
N -400 -170 -400 -150 {lab=SB}
N -400 -150 -160 -150 {lab=SB}
N 400 -170 400 -130 {lab=RB}
N 400 -130 160 -130 {lab=RB}
N -160 -50 -160 -20 {lab=P1}
N -160 -20 -160 10 {lab=P1}
N 160 -50 160 -20 {lab=P2}
N 160 -20 160 10 {lab=P2}
N -160 70 -160 110 {lab=T}
N -160 110 0 110 {lab=T}
N 0 110 160 110 {lab=T}
N 160 110 160 70 {lab=T}
N 0 110 0 150 {lab=T}
N -400 -20 -160 -20 {lab=P1}
N 400 -20 160 -20 {lab=P2}
N -400 -80 -400 -100 {lab=VDD}
N 400 -80 400 -100 {lab=VDD}
N -480 -260 -400 -260 {lab=VDD}
N -400 -260 -160 -260 {lab=VDD}
N -160 -260 160 -260 {lab=VDD}
N 160 -260 400 -260 {lab=VDD}
N -400 -260 -400 -230 {lab=VDD}
N -160 -260 -160 -230 {lab=VDD}
N 160 -260 160 -230 {lab=VDD}
N 400 -260 400 -230 {lab=VDD}
N -80 240 0 240 {lab=VSS}
N 0 240 0 210 {lab=VSS}
C {devices/ipin.sym} -760 -200 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -760 -160 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -760 -120 0 0 {name=p3 lab=INN}
C {devices/opin.sym} -760 -80 0 0 {name=p4 lab=SB}
C {devices/opin.sym} -760 -40 0 0 {name=p5 lab=RB}
C {devices/iopin.sym} -760 0 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -760 40 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -140 -200 0 1 {name=MP1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -140 -80 0 1 {name=MN4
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 140 -200 0 0 {name=MP2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 140 -80 0 0 {name=MN5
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
C {devices/lab_pin.sym} -160 -200 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 -80 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -200 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -80 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -420 -200 0 0 {name=MP3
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -200 0 1 {name=MP4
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
C {devices/lab_pin.sym} -400 -150 0 0 {name=l5 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l6 sig_type=std_logic lab=RB}
C {devices/lab_pin.sym} -440 -200 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 440 -200 0 1 {name=l8 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -400 -200 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -200 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -180 40 0 0 {name=MN2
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 180 40 0 1 {name=MN3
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
C {devices/lab_pin.sym} -200 40 0 0 {name=l11 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 200 40 0 1 {name=l12 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} -160 40 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 40 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -20 180 0 0 {name=MN1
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
C {devices/lab_pin.sym} 0 110 0 1 {name=l15 sig_type=std_logic lab=T}
C {devices/lab_pin.sym} -40 180 0 0 {name=l16 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 0 180 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -420 -50 0 0 {name=MP5
L=0.5
W=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 420 -50 0 1 {name=MP6
L=0.5
W=0.5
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
C {devices/lab_pin.sym} -400 -20 0 0 {name=l18 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 400 -20 0 1 {name=l19 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} -400 -100 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -440 -50 0 0 {name=l22 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 440 -50 0 1 {name=l23 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -400 -50 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -480 -260 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 240 0 0 {name=l27 sig_type=std_logic lab=VSS}
