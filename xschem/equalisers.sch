v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -80 20 -80 {lab=X1}
N 20 -80 220 -80 {lab=X1}
N 20 -80 20 -30 {lab=X1}
N 220 -80 220 -30 {lab=X1}
N -60 80 20 80 {lab=X2}
N 20 80 220 80 {lab=X2}
N 20 30 20 80 {lab=X2}
N 220 30 220 80 {lab=X2}
N 500 -30 500 -80 {lab=MP}
N 500 -80 560 -80 {lab=MP}
N 500 30 500 80 {lab=MN}
N 500 80 560 80 {lab=MN}
C {devices/iopin.sym} -420 -200 0 0 {name=p1 lab=X1}
C {devices/iopin.sym} -420 -160 0 0 {name=p2 lab=X2}
C {devices/iopin.sym} -420 -120 0 0 {name=p3 lab=MN}
C {devices/iopin.sym} -420 -80 0 0 {name=p4 lab=MP}
C {devices/ipin.sym} -420 -40 0 0 {name=p5 lab=ENB}
C {devices/ipin.sym} -420 0 0 0 {name=p6 lab=ENI}
C {devices/iopin.sym} -420 40 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -420 80 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 2 1 {name=MP1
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
C {devices/lab_pin.sym} -60 -80 0 0 {name=l1 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} -60 80 0 0 {name=l2 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 180 0 0 0 {name=l4 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 20 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 0 0 0 {name=MP2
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
C {devices/lab_pin.sym} 560 -80 0 1 {name=l7 sig_type=std_logic lab=MP}
C {devices/lab_pin.sym} 560 80 0 1 {name=l8 sig_type=std_logic lab=MN}
C {devices/lab_pin.sym} 460 0 0 0 {name=l9 sig_type=std_logic lab=ENI}
C {devices/lab_pin.sym} 500 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
