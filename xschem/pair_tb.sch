v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset is the V(G1)-V(G2) at which the drain currents are equal.} -40 -260 0 0 0.3 0.3 {}
C {diff_pair.sym} 560 -40 0 0 {name=x1}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l2 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l3 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l4 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 560 20 0 0 {name=l5 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 600 20 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 0 -120 0 0 {name=VD1 value=2 savecurrent=false}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l7 sig_type=std_logic lab=D1}
C {devices/gnd.sym} 0 -90 0 0 {name=l8 lab=GND}
C {devices/vsource.sym} 100 -120 0 0 {name=VD2 value=2 savecurrent=false}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l9 sig_type=std_logic lab=D2}
C {devices/gnd.sym} 100 -90 0 0 {name=l10 lab=GND}
C {devices/isource.sym} 200 -120 0 0 {name=Itail value=40u}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l11 sig_type=std_logic lab=S}
C {devices/gnd.sym} 200 -90 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 300 -120 0 0 {name=Vbulk value=0 savecurrent=false}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 300 -90 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 0 60 0 0 {name=Vcm value="\{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} 0 30 0 0 {name=l15 sig_type=std_logic lab=CM}
C {devices/gnd.sym} 0 90 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} 100 60 0 0 {name=Vdiff value=0 savecurrent=false}
C {devices/lab_pin.sym} 100 30 0 0 {name=l17 sig_type=std_logic lab=DIFF}
C {devices/gnd.sym} 100 90 0 0 {name=l18 lab=GND}
C {devices/vcvs.sym} 240 60 0 0 {name=E1 value=0.5}
C {devices/lab_pin.sym} 240 30 0 1 {name=l19 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 240 90 0 1 {name=l20 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} 200 40 0 0 {name=l21 sig_type=std_logic lab=DIFF}
C {devices/gnd.sym} 200 80 0 0 {name=l22 lab=GND}
C {devices/vcvs.sym} 400 60 0 0 {name=E2 value=-0.5}
C {devices/lab_pin.sym} 400 30 0 1 {name=l23 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 400 90 0 1 {name=l24 sig_type=std_logic lab=CM}
C {devices/lab_pin.sym} 360 40 0 0 {name=l25 sig_type=std_logic lab=DIFF}
C {devices/gnd.sym} 360 80 0 0 {name=l26 lab=GND}
C {devices/code_shown.sym} 0 180 0 0 {name=models only_toplevel=true
value=".param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} 0 300 0 0 {name=control only_toplevel=true
value=".control
set num_threads=1
dc vdiff -20m 20m 0.1m
meas dc offset_v when i(vd1)=i(vd2)
let offset_mv = offset_v * 1000
print offset_mv
.endc"}
