v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/memory_tb.py from the timing in src/pretrack/sizes.py. Do not edit.} -40 -420 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 200 -200 0 0 {name=Vinp value="PWL(0 1.65 \{6.500n+1*lead\} 1.65 \{6.600n+1*lead\} \{history\} \{25.500n+1*lead\} \{history\} \{25.600n+1*lead\} 1.65 \{31.100n+2*lead\} 1.65 \{31.200n+2*lead\} \{history\} \{50.100n+2*lead\} \{history\} \{50.200n+2*lead\} 1.65 \{55.700n+3*lead\} 1.65 \{55.800n+3*lead\} \{history\} \{74.700n+3*lead\} \{history\} \{74.800n+3*lead\} 1.65 \{80.300n+4*lead\} 1.65 \{80.400n+4*lead\} \{history\} \{99.300n+4*lead\} \{history\} \{99.400n+4*lead\} 1.65 \{104.900n+5*lead\} 1.65 \{105.000n+5*lead\} \{history\} \{123.900n+5*lead\} \{history\} \{124.000n+5*lead\} 1.65 \{129.500n+6*lead\} 1.65 \{129.600n+6*lead\} \{history\} \{148.500n+6*lead\} \{history\} \{148.600n+6*lead\} 1.65 \{154.100n+7*lead\} 1.65 \{154.200n+7*lead\} \{history\} \{173.100n+7*lead\} \{history\} \{173.200n+7*lead\} 1.65 \{178.700n+8*lead\} 1.65 \{178.800n+8*lead\} \{history\} \{197.700n+8*lead\} \{history\} \{197.800n+8*lead\} 1.65 \{203.300n+9*lead\} 1.65 \{203.400n+9*lead\} \{history\} \{222.300n+9*lead\} \{history\} \{222.400n+9*lead\} 1.65)" savecurrent=false}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 200 -170 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 320 -200 0 0 {name=Vcm value="1.65" savecurrent=false}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l15 sig_type=std_logic lab=CM}
C {devices/gnd.sym} 320 -170 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} 440 -200 0 0 {name=Vdn value="0" savecurrent=false}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l18 sig_type=std_logic lab=CM}
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0 0 2.000n 0 2.100n \{vdd\} \{5.500n+1*lead\} \{vdd\} \{5.600n+1*lead\} 0 \{26.600n+1*lead\} 0 \{26.700n+1*lead\} \{vdd\} \{30.100n+2*lead\} \{vdd\} \{30.200n+2*lead\} 0 \{51.200n+2*lead\} 0 \{51.300n+2*lead\} \{vdd\} \{54.700n+3*lead\} \{vdd\} \{54.800n+3*lead\} 0 \{75.800n+3*lead\} 0 \{75.900n+3*lead\} \{vdd\} \{79.300n+4*lead\} \{vdd\} \{79.400n+4*lead\} 0 \{100.400n+4*lead\} 0 \{100.500n+4*lead\} \{vdd\} \{103.900n+5*lead\} \{vdd\} \{104.000n+5*lead\} 0 \{125.000n+5*lead\} 0 \{125.100n+5*lead\} \{vdd\} \{128.500n+6*lead\} \{vdd\} \{128.600n+6*lead\} 0 \{149.600n+6*lead\} 0 \{149.700n+6*lead\} \{vdd\} \{153.100n+7*lead\} \{vdd\} \{153.200n+7*lead\} 0 \{174.200n+7*lead\} 0 \{174.300n+7*lead\} \{vdd\} \{177.700n+8*lead\} \{vdd\} \{177.800n+8*lead\} 0 \{198.800n+8*lead\} 0 \{198.900n+8*lead\} \{vdd\} \{202.300n+9*lead\} \{vdd\} \{202.400n+9*lead\} 0 \{223.400n+9*lead\} 0 \{223.500n+9*lead\} \{vdd\} \{226.900n+10*lead\} \{vdd\} \{227.000n+10*lead\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0 0 \{2.000n+1*lead\} 0 \{2.100n+1*lead\} \{vdd\} \{6.500n+1*lead\} \{vdd\} \{6.600n+1*lead\} 0 \{26.600n+2*lead\} 0 \{26.700n+2*lead\} \{vdd\} \{31.100n+2*lead\} \{vdd\} \{31.200n+2*lead\} 0 \{51.200n+3*lead\} 0 \{51.300n+3*lead\} \{vdd\} \{55.700n+3*lead\} \{vdd\} \{55.800n+3*lead\} 0 \{75.800n+4*lead\} 0 \{75.900n+4*lead\} \{vdd\} \{80.300n+4*lead\} \{vdd\} \{80.400n+4*lead\} 0 \{100.400n+5*lead\} 0 \{100.500n+5*lead\} \{vdd\} \{104.900n+5*lead\} \{vdd\} \{105.000n+5*lead\} 0 \{125.000n+6*lead\} 0 \{125.100n+6*lead\} \{vdd\} \{129.500n+6*lead\} \{vdd\} \{129.600n+6*lead\} 0 \{149.600n+7*lead\} 0 \{149.700n+7*lead\} \{vdd\} \{154.100n+7*lead\} \{vdd\} \{154.200n+7*lead\} 0 \{174.200n+8*lead\} 0 \{174.300n+8*lead\} \{vdd\} \{178.700n+8*lead\} \{vdd\} \{178.800n+8*lead\} 0 \{198.800n+9*lead\} 0 \{198.900n+9*lead\} \{vdd\} \{203.300n+9*lead\} \{vdd\} \{203.400n+9*lead\} 0 \{223.400n+10*lead\} 0 \{223.500n+10*lead\} \{vdd\} \{227.900n+10*lead\} \{vdd\} \{228.000n+10*lead\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l21 sig_type=std_logic lab=STROBE}
C {devices/gnd.sym} 680 -170 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} -40 200 0 0 {name=models only_toplevel=true
value=".param vdd=3.3 lead=9e-09 history=2.5
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} -40 320 0 0 {name=control only_toplevel=true
value=".control
set num_threads=1
option reltol=1e-4
save v(vdd) v(outp) v(outn) v(x1.mp) v(x1.mn)

* Settled ratio: master difference at the strobe for INP 1 mV above INN after INP sat at 2.5 V, over the same with a static input and 4 times the lead
alter vdn dc = -0.001
tran 100p 49.200n
let master = v(x1.mp) - v(x1.mn)
meas tran after_history find master at=44.600n
set after_history = \\"$&after_history\\"
destroy all
alterparam history=1.65
alterparam lead=3.6e-08
reset
option reltol=1e-4
alter vdn dc = -0.001
tran 100p 103.200n
let master = v(x1.mp) - v(x1.mn)
meas tran static find master at=98.600n
let settled = $after_history / static
echo \\"settled = $&settled\\"
destroy all

alterparam history=2.5
alterparam lead=9e-09
reset
option reltol=1e-4
* memory at 2.5 V: a warm-up cycle, then 9 halvings, in one transient
set voids = 0
set low_decided = 0
set high_decided = 0
set low = -0.0128
set high = 0.0128
alter vdn dc = $low
let cycle = 0
delete all
stop when time > 15.600n
tran 100p 318.000n
repeat 9
  let middle = ($low + $high) / 2
  set now = \\"$&middle\\"
  alter vdn dc = $now
  let cycle = cycle + 1
  let decide_at = 14.500n + cycle * 33.600n
  let pause_at = 15.600n + cycle * 33.600n
  delete all
  stop when time > $&pause_at
  resume
  meas tran high_p find v(outp) at=$&decide_at
  meas tran high_n find v(outn) at=$&decide_at
  meas tran supply find v(vdd) at=$&decide_at
  let decision = high_p - high_n
  if abs(decision) < supply / 2
    echo \\"memory at 2.5 V at $now V void outputs equal\\"
    set voids = 1
  end
  if decision > 0
    set low = \\"$now\\"
    set low_decided = 1
  else
    set high = \\"$now\\"
    set high_decided = 1
  end
end

* Void the run when either end of the bracket is still an end of the span
let result = -($low + $high) / 2 * 1000
if $low_decided = 0 | $high_decided = 0
  echo \\"memory at 2.5 V: the decision does not flip inside -0.0128 to 0.0128 V, no offset_mv\\"
else
  if $voids = 1
    echo \\"memory at 2.5 V: a decision voided, no offset_mv\\"
  else
    echo \\"offset_mv = $&result\\"
  end
end
destroy all

alterparam history=3.3
alterparam lead=9e-09
reset
option reltol=1e-4
* memory at 3.3 V: a warm-up cycle, then 9 halvings, in one transient
set voids = 0
set low_decided = 0
set high_decided = 0
set low = -0.0128
set high = 0.0128
alter vdn dc = $low
let cycle = 0
delete all
stop when time > 15.600n
tran 100p 318.000n
repeat 9
  let middle = ($low + $high) / 2
  set now = \\"$&middle\\"
  alter vdn dc = $now
  let cycle = cycle + 1
  let decide_at = 14.500n + cycle * 33.600n
  let pause_at = 15.600n + cycle * 33.600n
  delete all
  stop when time > $&pause_at
  resume
  meas tran high_p find v(outp) at=$&decide_at
  meas tran high_n find v(outn) at=$&decide_at
  meas tran supply find v(vdd) at=$&decide_at
  let decision = high_p - high_n
  if abs(decision) < supply / 2
    echo \\"memory at 3.3 V at $now V void outputs equal\\"
    set voids = 1
  end
  if decision > 0
    set low = \\"$now\\"
    set low_decided = 1
  else
    set high = \\"$now\\"
    set high_decided = 1
  end
end

* Void the run when either end of the bracket is still an end of the span
let result = -($low + $high) / 2 * 1000
if $low_decided = 0 | $high_decided = 0
  echo \\"memory at 3.3 V: the decision does not flip inside -0.0128 to 0.0128 V, no offset_33_mv\\"
else
  if $voids = 1
    echo \\"memory at 3.3 V: a decision voided, no offset_33_mv\\"
  else
    echo \\"offset_33_mv = $&result\\"
  end
end
destroy all
.endc"}
