v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/energy_tb.py from the timing in src/pretrack/sizes.py. Do not edit.} -40 -420 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 200 -200 0 0 {name=Vinp value="PWL(0.000n 1.6495 85.000n 1.6495 85.100n 1.6505)" savecurrent=false}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 200 -170 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 320 -200 0 0 {name=Vinn value="PWL(0.000n 1.6505 85.000n 1.6505 85.100n 1.6495)" savecurrent=false}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l15 sig_type=std_logic lab=INN}
C {devices/gnd.sym} 320 -170 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} 440 -200 0 0 {name=Ven value="PWL(0.000n 0 5.000n 0 5.100n \{vdd\} 17.500n \{vdd\} 17.600n 0 105.000n 0 105.100n \{vdd\} 117.500n \{vdd\} 117.600n 0)" savecurrent=false}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l17 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 440 -170 0 0 {name=l18 lab=GND}
C {devices/vsource.sym} 560 -200 0 0 {name=Vst value="PWL(0.000n 0 14.000n 0 14.100n \{vdd\} 64.000n \{vdd\} 64.100n 0 114.000n 0 114.100n \{vdd\} 164.000n \{vdd\} 164.100n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=STROBE}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/code_shown.sym} -40 200 0 0 {name=models only_toplevel=true
value=".param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} -40 320 0 0 {name=control only_toplevel=true
value=".control
set num_threads=1
option reltol=1e-4
save v(vdd) i(vdd) v(outp) v(outn)

* Supply charge over the counted period
tran 100p 205.000n
meas tran supply avg v(vdd) from=104.000n to=204.000n
meas tran charge integ i(vdd) from=104.000n to=204.000n
let energy = -supply * charge * 1e12

* Print nothing for a run that stopped early, because a measure clips its window to the run silently
let reached = time[length(time) - 1]
if reached < 204.000n
  echo \\"energy: the run ended at $&reached s, before the counted period did, no energy_pj\\"
else
  echo \\"energy_pj = $&energy\\"

  * OUTP - OUTN before and after the counted decision
  let difference = v(outp) - v(outn)
  meas tran outputs_before find difference at=104.000n
  meas tran outputs_after find difference at=204.000n
  echo \\"decision_before_v = $&outputs_before\\"
  echo \\"decision_after_v = $&outputs_after\\"
end
.endc"}
