v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -60 -20 0 {lab=STROBE}
N -20 0 -20 60 {lab=STROBE}
N 20 -30 20 0 {lab=SB1}
N 20 0 20 30 {lab=SB1}
N 20 -120 20 -90 {lab=VDD}
N 20 90 20 120 {lab=VSS}
N 140 -60 140 0 {lab=SB1}
N 140 0 140 60 {lab=SB1}
N 180 -30 180 0 {lab=STP}
N 180 0 180 30 {lab=STP}
N 180 -120 180 -90 {lab=VDD}
N 180 90 180 120 {lab=VSS}
N 300 -60 300 0 {lab=STP}
N 300 0 300 60 {lab=STP}
N 340 -30 340 0 {lab=STB}
N 340 0 340 30 {lab=STB}
N 340 -120 340 -90 {lab=VDD}
N 340 90 340 120 {lab=VSS}
N -80 0 -20 0 {lab=STROBE}
N 20 0 80 0 {lab=SB1}
N 80 0 140 0 {lab=SB1}
N 180 0 240 0 {lab=STP}
N 240 0 300 0 {lab=STP}
N 340 0 400 0 {lab=STB}
N -80 -120 20 -120 {lab=VDD}
N 20 -120 180 -120 {lab=VDD}
N 180 -120 340 -120 {lab=VDD}
N -80 120 20 120 {lab=VSS}
N 20 120 180 120 {lab=VSS}
N 180 120 340 120 {lab=VSS}
N -20 300 -20 360 {lab=SB1}
N -20 360 -20 420 {lab=SB1}
N 20 330 20 360 {lab=D1}
N 20 360 20 390 {lab=D1}
N 20 240 20 270 {lab=VDD}
N 20 450 20 480 {lab=VSS}
N 140 300 140 360 {lab=D1}
N 140 360 140 420 {lab=D1}
N 180 330 180 360 {lab=D2}
N 180 360 180 390 {lab=D2}
N 180 240 180 270 {lab=VDD}
N 180 450 180 480 {lab=VSS}
N 460 300 460 360 {lab=D2}
N 460 360 460 420 {lab=D2}
N 500 330 500 360 {lab=CLKS}
N 500 360 500 390 {lab=CLKS}
N 500 240 500 270 {lab=VDD}
N 500 450 500 480 {lab=VSS}
N -80 360 -20 360 {lab=SB1}
N 20 360 80 360 {lab=D1}
N 80 360 140 360 {lab=D1}
N 180 360 240 360 {lab=D2}
N 240 360 300 360 {lab=D2}
N 300 360 340 360 {lab=D2}
N 340 360 400 360 {lab=D2}
N 400 360 460 360 {lab=D2}
N 500 360 560 360 {lab=CLKS}
N -80 240 20 240 {lab=VDD}
N 20 240 180 240 {lab=VDD}
N 180 240 340 240 {lab=VDD}
N 340 240 500 240 {lab=VDD}
N -80 480 20 480 {lab=VSS}
N 20 480 180 480 {lab=VSS}
N 180 480 340 480 {lab=VSS}
N 340 480 500 480 {lab=VSS}
C {devices/ipin.sym} -420 -200 0 0 {name=p1 lab=STROBE}
C {devices/opin.sym} -420 -160 0 0 {name=p2 lab=STP}
C {devices/opin.sym} -420 -120 0 0 {name=p3 lab=STB}
C {devices/opin.sym} -420 -80 0 0 {name=p4 lab=CLKS}
C {devices/iopin.sym} -420 -40 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -420 0 0 0 {name=p6 lab=VSS}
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -60 0 0 {name=MP2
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 60 0 0 {name=MN2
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
C {devices/lab_pin.sym} 180 -60 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 320 -60 0 0 {name=MP3
L=4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 320 60 0 0 {name=MN3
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
C {devices/lab_pin.sym} 340 -60 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 340 60 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 0 0 0 {name=l7 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 80 0 0 1 {name=l8 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 240 0 0 1 {name=l9 sig_type=std_logic lab=STP}
C {devices/lab_pin.sym} 400 0 0 1 {name=l10 sig_type=std_logic lab=STB}
C {devices/lab_pin.sym} -80 -120 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 120 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MP4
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 420 0 0 {name=MN4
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 300 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 420 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 300 0 0 {name=MP5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 420 0 0 {name=MN5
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 180 300 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 420 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 480 300 0 0 {name=MP7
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 480 420 0 0 {name=MN7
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
C {devices/lab_pin.sym} 500 300 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 420 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 360 0 0 {name=l21 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 80 360 0 1 {name=l22 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 240 360 0 1 {name=l23 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 560 360 0 1 {name=l25 sig_type=std_logic lab=CLKS}
C {devices/lab_pin.sym} -80 240 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 480 0 0 {name=l27 sig_type=std_logic lab=VSS}
