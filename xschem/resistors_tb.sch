v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Both groups see the same voltage, from one source through two ammeters.} -40 -260 0 0 0.3 0.3 {}
C {resistor_array.sym} 560 -40 0 0 {name=x1}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l1 sig_type=std_logic lab=A1}
C {devices/gnd.sym} 480 -20 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} 640 -60 0 1 {name=l3 sig_type=std_logic lab=B1}
C {devices/gnd.sym} 640 -20 0 0 {name=l4 lab=GND}
C {devices/lab_pin.sym} 560 20 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 0 -120 0 0 {name=Vforce value=1 savecurrent=false}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l6 sig_type=std_logic lab=FORCE}
C {devices/gnd.sym} 0 -90 0 0 {name=l7 lab=GND}
C {devices/vsource.sym} 100 -120 0 0 {name=VA value=0 savecurrent=false}
C {devices/lab_pin.sym} 100 -150 0 0 {name=l8 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 100 -90 0 0 {name=l9 sig_type=std_logic lab=A1}
C {devices/vsource.sym} 200 -120 0 0 {name=VB value=0 savecurrent=false}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l10 sig_type=std_logic lab=FORCE}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l11 sig_type=std_logic lab=B1}
C {devices/vsource.sym} 300 -120 0 0 {name=Vbulk value=0 savecurrent=false}
C {devices/lab_pin.sym} 300 -150 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 300 -90 0 0 {name=l13 lab=GND}
C {devices/code_shown.sym} 0 180 0 0 {name=models only_toplevel=true
value=".param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} 0 300 0 0 {name=control only_toplevel=true
value=".control
set num_threads=1
op
let r_a = v(a1) / i(va)
let r_b = v(b1) / i(vb)
let ratio_error_pct = (r_a / r_b - 1) * 100
print ratio_error_pct
.endc"}
