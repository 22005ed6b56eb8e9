v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {D1 and D2 are held at one voltage, so every device has its gate at its drain voltage.} -40 -260 0 0 0.3 0.3 {}
C {latch_pair.sym} 560 -40 0 0 {name=x1}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l1 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l2 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 560 20 0 0 {name=l3 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 600 20 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 0 -120 0 0 {name=Vhold value=0 savecurrent=false}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l5 sig_type=std_logic lab=HOLD}
C {devices/gnd.sym} 0 -90 0 0 {name=l6 lab=GND}
C {devices/vsource.sym} 100 -120 0 0 {name=VD1 value=0 savecurrent=false}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l7 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l8 sig_type=std_logic lab=D1}
C {devices/vsource.sym} 200 -120 0 0 {name=VD2 value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l9 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l10 sig_type=std_logic lab=D2}
C {devices/vsource.sym} 300 -120 0 0 {name=Vs value=0 savecurrent=false}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l11 sig_type=std_logic lab=S}
C {devices/gnd.sym} 300 -90 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 400 -120 0 0 {name=Vbulk value=0 savecurrent=false}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 400 -90 0 0 {name=l14 lab=GND}
C {devices/code_shown.sym} 0 180 0 0 {name=models only_toplevel=true
value=".param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} 0 300 0 0 {name=control only_toplevel=true
value=".control
set num_threads=1
* Bias at 20 uA a side
dc vhold 0 2 1m
let imean = (i(vd1) + i(vd2)) / 2
meas dc vbias find v(hold) when imean=20u
alter vhold dc = vbias
* Gates stepped 1 mV either way
* VD1 and VD2 set D1 and D2 their value below HOLD and VD2 runs fastest, so point 4 is the bias,
* points 3 and 5 step D2 (the D1 group's gate) and points 1 and 7 step D1 (the D2 group's gate).
dc vd2 -1m 1m 1m vd1 -1m 1m 1m
let gm1 = (i(vd1)[3] - i(vd1)[5]) / 2m
let gm2 = (i(vd2)[1] - i(vd2)[7]) / 2m
* gm is the mean of each group's dI/dV(gate) with its drain held, so the offset is referred to the gates, where threshold mismatch acts, and reads the same size for either sign.
* Positive when D1 carries more current
let offset_mv = (i(vd1)[4] - i(vd2)[4]) / ((gm1 + gm2) / 2) * 1000
print offset_mv
.endc"}
