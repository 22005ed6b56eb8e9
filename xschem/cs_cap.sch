v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -50 20 -30 {lab=VSS}
N 20 -30 20 0 {lab=VSS}
N 20 0 20 30 {lab=VSS}
N -20 0 -20 50 {lab=CS}
N 180 -50 180 -30 {lab=VSS}
N 180 -30 180 0 {lab=VSS}
N 180 0 180 30 {lab=VSS}
N 140 0 140 50 {lab=CS}
N 340 -50 340 -30 {lab=VSS}
N 340 -30 340 0 {lab=VSS}
N 340 0 340 30 {lab=VSS}
N 300 0 300 50 {lab=CS}
N 500 -50 500 -30 {lab=VSS}
N 500 -30 500 0 {lab=VSS}
N 500 0 500 30 {lab=VSS}
N 460 0 460 50 {lab=CS}
N -60 -50 20 -50 {lab=VSS}
N 20 -50 180 -50 {lab=VSS}
N 180 -50 340 -50 {lab=VSS}
N 340 -50 500 -50 {lab=VSS}
N -60 50 -20 50 {lab=CS}
N -20 50 140 50 {lab=CS}
N 140 50 300 50 {lab=CS}
N 300 50 460 50 {lab=CS}
C {devices/iopin.sym} -300 -100 0 0 {name=p1 lab=CS}
C {devices/iopin.sym} -300 -60 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MC1
L=5
W=5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 0 0 0 {name=MC2
L=5
W=5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 0 0 0 {name=MC3
L=5
W=5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 0 0 0 {name=MC4
L=5
W=5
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
C {devices/lab_pin.sym} -60 -50 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -60 50 0 0 {name=l2 sig_type=std_logic lab=CS}
