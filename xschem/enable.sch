v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -60 -20 0 {lab=EN}
N -20 0 -20 60 {lab=EN}
N 20 -30 20 0 {lab=ENB}
N 20 0 20 30 {lab=ENB}
N 20 -120 20 -90 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N -80 0 -20 0 {lab=EN}
N 20 0 80 0 {lab=ENB}
N 80 0 140 0 {lab=ENB}
N 140 0 340 0 {lab=ENB}
N 340 -60 340 0 {lab=ENB}
N 340 0 340 60 {lab=ENB}
N 380 -30 380 0 {lab=ENI}
N 380 0 380 30 {lab=ENI}
N 380 -120 380 -90 {lab=VDD}
N 380 90 380 120 {lab=VSS}
N 380 0 440 0 {lab=ENI}
N -80 -120 20 -120 {lab=VDD}
N 20 -120 180 -120 {lab=VDD}
N 180 -120 380 -120 {lab=VDD}
N -80 120 20 120 {lab=VSS}
N 20 120 180 120 {lab=VSS}
N 180 120 380 120 {lab=VSS}
N 380 -120 580 -120 {lab=VDD}
N 580 -120 580 -90 {lab=VDD}
N 580 -30 580 0 {lab=ENI}
N 440 0 580 0 {lab=ENI}
C {devices/ipin.sym} -420 -200 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -420 -160 0 0 {name=p2 lab=ENB}
C {devices/opin.sym} -420 -120 0 0 {name=p3 lab=ENI}
C {devices/iopin.sym} -420 -80 0 0 {name=p4 lab=RD}
C {devices/opin.sym} -420 -40 0 0 {name=p5 lab=BG}
C {devices/iopin.sym} -420 0 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -420 40 0 0 {name=p7 lab=VSS}
C {devices/iopin.sym} -420 80 0 0 {name=p8 lab=MS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 60 0 0 {name=MN1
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 0 0 0 {name=l3 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 80 0 0 1 {name=l4 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 360 -60 0 0 {name=MP2
L=2
W=0.42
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 60 0 0 {name=MN2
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 60 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l11 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 120 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 -60 0 0 {name=MN4
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 540 -60 0 0 {name=l14 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 580 -60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 760 60 0 0 {name=MN3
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
C {devices/lab_pin.sym} 740 60 0 0 {name=l20 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 780 30 0 1 {name=l21 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 780 90 0 1 {name=l22 sig_type=std_logic lab=BG}
C {devices/lab_pin.sym} 780 60 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 60 0 0 {name=MN5
L=0.5
W=8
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
C {devices/lab_pin.sym} 940 60 0 0 {name=l24 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 980 30 0 1 {name=l25 sig_type=std_logic lab=MS}
C {devices/lab_pin.sym} 980 90 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 60 0 1 {name=l27 sig_type=std_logic lab=VSS}
