v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OUT is held at V(REF), so the ratio error has no drain voltage part.} -40 -260 0 0 0.3 0.3 {}
C {current_mirror.sym} 560 -40 0 0 {name=x1}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l1 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l2 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l3 sig_type=std_logic lab=REF}
C {devices/lab_pin.sym} 560 20 0 0 {name=l4 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 600 20 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 0 -120 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} 0 -90 0 0 {name=l7 lab=GND}
C {devices/isource.sym} 100 -120 0 0 {name=Iref value=20u}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l9 sig_type=std_logic lab=REF}
C {devices/vsource.sym} 200 -120 0 0 {name=Vs value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l10 sig_type=std_logic lab=S}
C {devices/gnd.sym} 200 -90 0 0 {name=l11 lab=GND}
C {devices/vsource.sym} 300 -120 0 0 {name=Vbulk value=0 savecurrent=false}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 300 -90 0 0 {name=l13 lab=GND}
C {devices/vcvs.sym} 40 60 0 0 {name=Eout value=1}
C {devices/lab_pin.sym} 40 30 0 1 {name=l14 sig_type=std_logic lab=HOLD}
C {devices/gnd.sym} 40 90 0 0 {name=l15 lab=GND}
C {devices/lab_pin.sym} 0 40 0 0 {name=l16 sig_type=std_logic lab=REF}
C {devices/gnd.sym} 0 80 0 0 {name=l17 lab=GND}
C {devices/vsource.sym} 200 60 0 0 {name=Vout value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 30 0 0 {name=l18 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 200 90 0 0 {name=l19 sig_type=std_logic lab=OUT}
C {devices/code_shown.sym} 0 180 0 0 {name=models only_toplevel=true
value=".param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} 0 300 0 0 {name=control only_toplevel=true
value=".control
set num_threads=1
op
let ratio_error_pct = (i(vout) / (4 * 20u) - 1) * 100
print ratio_error_pct
.endc"}
