v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/settling_tb.py from the timing in src/pretrack/sizes.py. Do not edit.} -40 -420 0 0 0.3 0.3 {}
C {comparator.sym} 600 0 0 0 {name=x1}
C {devices/lab_pin.sym} 600 -110 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 110 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l3 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l4 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 480 20 0 0 {name=l5 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 480 60 0 0 {name=l6 sig_type=std_logic lab=STROBE}
C {devices/lab_pin.sym} 720 -20 0 1 {name=l7 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 20 0 1 {name=l8 sig_type=std_logic lab=OUTN}
C {devices/vsource.sym} -40 -200 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -40 -230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/gnd.sym} -40 -170 0 0 {name=l10 lab=GND}
C {devices/vsource.sym} 80 -200 0 0 {name=Vss value="0" savecurrent=false}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/gnd.sym} 80 -170 0 0 {name=l12 lab=GND}
C {devices/vsource.sym} 200 -200 0 0 {name=Vcm value="1.65" savecurrent=false}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l13 sig_type=std_logic lab=CM}
C {devices/gnd.sym} 200 -170 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 320 -200 0 0 {name=Vpp value="PWL(0.000n 0 23.000n 0 23.100n 0 47.000n 0 47.100n 0.005 71.000n 0.005 71.100n 0 95.000n 0 95.100n -0.005 119.000n -0.005 119.100n 0 143.000n 0 143.100n 0 194.000n 0 194.100n 0.0005 218.000n 0.0005 218.100n -0.0005)" savecurrent=false}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l15 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l16 sig_type=std_logic lab=CM}
C {devices/vsource.sym} 440 -200 0 0 {name=Vpn value="PWL(0.000n 0 23.000n 0 23.100n 0 47.000n 0 47.100n -0.005 71.000n -0.005 71.100n 0 95.000n 0 95.100n 0.005 119.000n 0.005 119.100n 0 143.000n 0 143.100n 0 194.000n 0 194.100n -0.0005 218.000n -0.0005 218.100n 0.0005)" savecurrent=false}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l18 sig_type=std_logic lab=CM}
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0.000n 0 2.000n 0 2.100n \{vdd\} 19.000n \{vdd\} 19.100n 0 26.000n 0 26.100n \{vdd\} 43.000n \{vdd\} 43.100n 0 50.000n 0 50.100n \{vdd\} 67.000n \{vdd\} 67.100n 0 74.000n 0 74.100n \{vdd\} 91.000n \{vdd\} 91.100n 0 98.000n 0 98.100n \{vdd\} 115.000n \{vdd\} 115.100n 0 122.000n 0 122.100n \{vdd\} 139.000n \{vdd\} 139.100n 0 146.000n 0 146.100n \{vdd\} 190.000n \{vdd\} 190.100n 0 197.000n 0 197.100n \{vdd\} 214.000n \{vdd\} 214.100n 0 221.000n 0 221.100n \{vdd\} 238.000n \{vdd\} 238.100n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0.000n 0 11.000n 0 11.100n \{vdd\} 20.000n \{vdd\} 20.100n 0 35.000n 0 35.100n \{vdd\} 44.000n \{vdd\} 44.100n 0 59.000n 0 59.100n \{vdd\} 68.000n \{vdd\} 68.100n 0 83.000n 0 83.100n \{vdd\} 92.000n \{vdd\} 92.100n 0 107.000n 0 107.100n \{vdd\} 116.000n \{vdd\} 116.100n 0 131.000n 0 131.100n \{vdd\} 140.000n \{vdd\} 140.100n 0 182.000n 0 182.100n \{vdd\} 191.000n \{vdd\} 191.100n 0 206.000n 0 206.100n \{vdd\} 215.000n \{vdd\} 215.100n 0 230.000n 0 230.100n \{vdd\} 239.000n \{vdd\} 239.100n 0)" savecurrent=false}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l21 sig_type=std_logic lab=STROBE}
C {devices/gnd.sym} 680 -170 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} -40 200 0 0 {name=models only_toplevel=true
value=".param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} -40 320 0 0 {name=control only_toplevel=true
value=".control
set num_threads=1
option reltol=1e-5 vntol=1e-9
save v(vdd) v(x1.mp) v(x1.mn)

* Every cycle in one transient
tran 10p 240.000n
let master = v(x1.mp) - v(x1.mn)
let load = 2 * v(vdd) - v(x1.mp) - v(x1.mn)

* Residue after a decision of each sign
meas tran reference find master at=35.000n
meas tran after_positive find master at=83.000n
meas tran after_negative find master at=131.000n
echo \\"settling reference $&reference\\"
echo \\"settling residue + $&after_positive\\"
echo \\"settling residue - $&after_negative\\"

* Load current at the strobe against a long lead
meas tran load_strobe find load at=35.000n
meas tran load_final find load at=182.000n
echo \\"settling load $&load_strobe $&load_final\\"

* Master difference at the strobe of the linear-input cycles
meas tran linear_positive find master at=206.000n
meas tran linear_negative find master at=230.000n
echo \\"settling sampled 0.001 $&linear_positive\\"
echo \\"settling sampled -0.001 $&linear_negative\\"
.endc"}
