v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/kickback_tb.py from the timing in src/pretrack/sizes.py. Do not edit.} -40 -420 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 200 -200 0 0 {name=Vinp value="1.6505" savecurrent=false}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l13 sig_type=std_logic lab=INP_DRIVE}
C {devices/gnd.sym} 200 -170 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 320 -200 0 0 {name=Vinn value="1.6495" savecurrent=false}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l15 sig_type=std_logic lab=INN_DRIVE}
C {devices/gnd.sym} 320 -170 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} 440 -200 0 0 {name=Ven value="PWL(0.000n 0 5.000n 0 5.100n \{vdd\} 17.500n \{vdd\} 17.600n 0 105.000n 0 105.100n \{vdd\} 117.500n \{vdd\} 117.600n 0)" savecurrent=false}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l17 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 440 -170 0 0 {name=l18 lab=GND}
C {devices/vsource.sym} 560 -200 0 0 {name=Vst value="PWL(0.000n 0 14.000n 0 14.100n \{vdd\} 64.000n \{vdd\} 64.100n 0 114.000n 0 114.100n \{vdd\} 164.000n \{vdd\} 164.100n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=STROBE}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/res.sym} 680 -200 0 0 {name=Rinp value=500 m=1}
C {devices/lab_pin.sym} 680 -230 0 0 {name=lrinp1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 680 -170 0 0 {name=lrinp2 sig_type=std_logic lab=INP_DRIVE}
C {devices/res.sym} 800 -200 0 0 {name=Rinn value=500 m=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=lrinn1 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 800 -170 0 0 {name=lrinn2 sig_type=std_logic lab=INN_DRIVE}
C {devices/code_shown.sym} -40 200 0 0 {name=models only_toplevel=true
value=".param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} -40 320 0 0 {name=control only_toplevel=true
value=".control
set num_threads=1
option reltol=1e-4
save v(inp) v(inp_drive) v(inn) v(inn_drive)

* One transient over the warm-up and the counted period
tran 10p 200.000n
let kick_inp = v(inp) - v(inp_drive)
let kick_inn = v(inn) - v(inn_drive)

* Lowest and highest deviation of each input at each edge
meas tran en_rise_inp_low min kick_inp from=104.000n to=113.500n
meas tran en_rise_inp_high max kick_inp from=104.000n to=113.500n
echo \\"kick en_rise inp $&en_rise_inp_low $&en_rise_inp_high\\"
meas tran en_rise_inn_low min kick_inn from=104.000n to=113.500n
meas tran en_rise_inn_high max kick_inn from=104.000n to=113.500n
echo \\"kick en_rise inn $&en_rise_inn_low $&en_rise_inn_high\\"
meas tran strobe_rise_inp_low min kick_inp from=113.500n to=117.000n
meas tran strobe_rise_inp_high max kick_inp from=113.500n to=117.000n
echo \\"kick strobe_rise inp $&strobe_rise_inp_low $&strobe_rise_inp_high\\"
meas tran strobe_rise_inn_low min kick_inn from=113.500n to=117.000n
meas tran strobe_rise_inn_high max kick_inn from=113.500n to=117.000n
echo \\"kick strobe_rise inn $&strobe_rise_inn_low $&strobe_rise_inn_high\\"
meas tran en_fall_inp_low min kick_inp from=117.000n to=163.500n
meas tran en_fall_inp_high max kick_inp from=117.000n to=163.500n
echo \\"kick en_fall inp $&en_fall_inp_low $&en_fall_inp_high\\"
meas tran en_fall_inn_low min kick_inn from=117.000n to=163.500n
meas tran en_fall_inn_high max kick_inn from=117.000n to=163.500n
echo \\"kick en_fall inn $&en_fall_inn_low $&en_fall_inn_high\\"
meas tran strobe_fall_inp_low min kick_inp from=163.500n to=200.000n
meas tran strobe_fall_inp_high max kick_inp from=163.500n to=200.000n
echo \\"kick strobe_fall inp $&strobe_fall_inp_low $&strobe_fall_inp_high\\"
meas tran strobe_fall_inn_low min kick_inn from=163.500n to=200.000n
meas tran strobe_fall_inn_high max kick_inn from=163.500n to=200.000n
echo \\"kick strobe_fall inn $&strobe_fall_inn_low $&strobe_fall_inn_high\\"
.endc"}
