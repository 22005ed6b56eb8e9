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
C {devices/vsource.sym} 200 -200 0 0 {name=Vinp value="PWL(0 1.65 \{6.000n+1*lead\} 1.65 \{6.100n+1*lead\} \{history\} \{25.000n+1*lead\} \{history\} \{25.100n+1*lead\} 1.65 \{30.100n+2*lead\} 1.65 \{30.200n+2*lead\} \{history\} \{49.100n+2*lead\} \{history\} \{49.200n+2*lead\} 1.65 \{54.200n+3*lead\} 1.65 \{54.300n+3*lead\} \{history\} \{73.200n+3*lead\} \{history\} \{73.300n+3*lead\} 1.65 \{78.300n+4*lead\} 1.65 \{78.400n+4*lead\} \{history\} \{97.300n+4*lead\} \{history\} \{97.400n+4*lead\} 1.65 \{102.400n+5*lead\} 1.65 \{102.500n+5*lead\} \{history\} \{121.400n+5*lead\} \{history\} \{121.500n+5*lead\} 1.65 \{126.500n+6*lead\} 1.65 \{126.600n+6*lead\} \{history\} \{145.500n+6*lead\} \{history\} \{145.600n+6*lead\} 1.65 \{150.600n+7*lead\} 1.65 \{150.700n+7*lead\} \{history\} \{169.600n+7*lead\} \{history\} \{169.700n+7*lead\} 1.65 \{174.700n+8*lead\} 1.65 \{174.800n+8*lead\} \{history\} \{193.700n+8*lead\} \{history\} \{193.800n+8*lead\} 1.65 \{198.800n+9*lead\} 1.65 \{198.900n+9*lead\} \{history\} \{217.800n+9*lead\} \{history\} \{217.900n+9*lead\} 1.65 \{222.900n+10*lead\} 1.65 \{223.000n+10*lead\} \{history\} \{241.900n+10*lead\} \{history\} \{242.000n+10*lead\} 1.65 \{247.000n+11*lead\} 1.65 \{247.100n+11*lead\} \{history\} \{266.000n+11*lead\} \{history\} \{266.100n+11*lead\} 1.65)" savecurrent=false}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 200 -170 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 320 -200 0 0 {name=Vcm value="1.65" savecurrent=false}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l15 sig_type=std_logic lab=CM}
C {devices/gnd.sym} 320 -170 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} 440 -200 0 0 {name=Vdn value="0" savecurrent=false}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l18 sig_type=std_logic lab=CM}
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0 0 2.000n 0 2.100n \{vdd\} \{5.000n+1*lead\} \{vdd\} \{5.100n+1*lead\} 0 \{26.100n+1*lead\} 0 \{26.200n+1*lead\} \{vdd\} \{29.100n+2*lead\} \{vdd\} \{29.200n+2*lead\} 0 \{50.200n+2*lead\} 0 \{50.300n+2*lead\} \{vdd\} \{53.200n+3*lead\} \{vdd\} \{53.300n+3*lead\} 0 \{74.300n+3*lead\} 0 \{74.400n+3*lead\} \{vdd\} \{77.300n+4*lead\} \{vdd\} \{77.400n+4*lead\} 0 \{98.400n+4*lead\} 0 \{98.500n+4*lead\} \{vdd\} \{101.400n+5*lead\} \{vdd\} \{101.500n+5*lead\} 0 \{122.500n+5*lead\} 0 \{122.600n+5*lead\} \{vdd\} \{125.500n+6*lead\} \{vdd\} \{125.600n+6*lead\} 0 \{146.600n+6*lead\} 0 \{146.700n+6*lead\} \{vdd\} \{149.600n+7*lead\} \{vdd\} \{149.700n+7*lead\} 0 \{170.700n+7*lead\} 0 \{170.800n+7*lead\} \{vdd\} \{173.700n+8*lead\} \{vdd\} \{173.800n+8*lead\} 0 \{194.800n+8*lead\} 0 \{194.900n+8*lead\} \{vdd\} \{197.800n+9*lead\} \{vdd\} \{197.900n+9*lead\} 0 \{218.900n+9*lead\} 0 \{219.000n+9*lead\} \{vdd\} \{221.900n+10*lead\} \{vdd\} \{222.000n+10*lead\} 0 \{243.000n+10*lead\} 0 \{243.100n+10*lead\} \{vdd\} \{246.000n+11*lead\} \{vdd\} \{246.100n+11*lead\} 0 \{267.100n+11*lead\} 0 \{267.200n+11*lead\} \{vdd\} \{270.100n+12*lead\} \{vdd\} \{270.200n+12*lead\} 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0 0 \{2.000n+1*lead\} 0 \{2.100n+1*lead\} \{vdd\} \{6.000n+1*lead\} \{vdd\} \{6.100n+1*lead\} 0 \{26.100n+2*lead\} 0 \{26.200n+2*lead\} \{vdd\} \{30.100n+2*lead\} \{vdd\} \{30.200n+2*lead\} 0 \{50.200n+3*lead\} 0 \{50.300n+3*lead\} \{vdd\} \{54.200n+3*lead\} \{vdd\} \{54.300n+3*lead\} 0 \{74.300n+4*lead\} 0 \{74.400n+4*lead\} \{vdd\} \{78.300n+4*lead\} \{vdd\} \{78.400n+4*lead\} 0 \{98.400n+5*lead\} 0 \{98.500n+5*lead\} \{vdd\} \{102.400n+5*lead\} \{vdd\} \{102.500n+5*lead\} 0 \{122.500n+6*lead\} 0 \{122.600n+6*lead\} \{vdd\} \{126.500n+6*lead\} \{vdd\} \{126.600n+6*lead\} 0 \{146.600n+7*lead\} 0 \{146.700n+7*lead\} \{vdd\} \{150.600n+7*lead\} \{vdd\} \{150.700n+7*lead\} 0 \{170.700n+8*lead\} 0 \{170.800n+8*lead\} \{vdd\} \{174.700n+8*lead\} \{vdd\} \{174.800n+8*lead\} 0 \{194.800n+9*lead\} 0 \{194.900n+9*lead\} \{vdd\} \{198.800n+9*lead\} \{vdd\} \{198.900n+9*lead\} 0 \{218.900n+10*lead\} 0 \{219.000n+10*lead\} \{vdd\} \{222.900n+10*lead\} \{vdd\} \{223.000n+10*lead\} 0 \{243.000n+11*lead\} 0 \{243.100n+11*lead\} \{vdd\} \{247.000n+11*lead\} \{vdd\} \{247.100n+11*lead\} 0 \{267.100n+12*lead\} 0 \{267.200n+12*lead\} \{vdd\} \{271.100n+12*lead\} \{vdd\} \{271.200n+12*lead\} 0)" savecurrent=false}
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
tran 100p 48.200n
let master = v(x1.mp) - v(x1.mn)
meas tran after_history find master at=44.100n
set after_history = \\"$&after_history\\"
destroy all
alterparam history=1.65
alterparam lead=3.6e-08
reset
option reltol=1e-4
alter vdn dc = -0.001
tran 100p 102.200n
let master = v(x1.mp) - v(x1.mn)
meas tran static find master at=98.100n
let settled = $after_history / static
echo \\"settled = $&settled\\"
destroy all

alterparam history=2.5
alterparam lead=9e-09
reset
option reltol=1e-4
* memory at 2.5 V: a warm-up cycle, decisions at the two ends, then 9 halvings, in one transient
set voids = 0
set flips = 1
set low = -0.0128
set high = 0.0128
alter vdn dc = $low
let cycle = 0
delete all
stop when time > 15.100n
tran 100p 379.200n
foreach end $low $high
  alter vdn dc = $end
  let cycle = cycle + 1
  let decide_at = 14.000n + cycle * 33.100n
  let pause_at = 15.100n + cycle * 33.100n
  delete all
  stop when time > $&pause_at
  resume
  meas tran high_p find v(outp) at=$&decide_at
  meas tran high_n find v(outn) at=$&decide_at
  meas tran supply find v(vdd) at=$&decide_at
  let decision = high_p - high_n
  if abs(decision) < supply / 2
    echo \\"memory at 2.5 V at $end V void outputs equal\\"
    set voids = 1
  end
  if $end * decision > 0
    set flips = 0
  end
end
repeat 9
  let middle = ($low + $high) / 2
  set now = \\"$&middle\\"
  alter vdn dc = $now
  let cycle = cycle + 1
  let decide_at = 14.000n + cycle * 33.100n
  let pause_at = 15.100n + cycle * 33.100n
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
  else
    set high = \\"$now\\"
  end
end
let result = -($low + $high) / 2 * 1000
if $flips = 0
  echo \\"memory at 2.5 V: the decision does not flip between -0.0128 and 0.0128 V, no offset_mv\\"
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
* memory at 3.3 V: a warm-up cycle, decisions at the two ends, then 9 halvings, in one transient
set voids = 0
set flips = 1
set low = -0.0128
set high = 0.0128
alter vdn dc = $low
let cycle = 0
delete all
stop when time > 15.100n
tran 100p 379.200n
foreach end $low $high
  alter vdn dc = $end
  let cycle = cycle + 1
  let decide_at = 14.000n + cycle * 33.100n
  let pause_at = 15.100n + cycle * 33.100n
  delete all
  stop when time > $&pause_at
  resume
  meas tran high_p find v(outp) at=$&decide_at
  meas tran high_n find v(outn) at=$&decide_at
  meas tran supply find v(vdd) at=$&decide_at
  let decision = high_p - high_n
  if abs(decision) < supply / 2
    echo \\"memory at 3.3 V at $end V void outputs equal\\"
    set voids = 1
  end
  if $end * decision > 0
    set flips = 0
  end
end
repeat 9
  let middle = ($low + $high) / 2
  set now = \\"$&middle\\"
  alter vdn dc = $now
  let cycle = cycle + 1
  let decide_at = 14.000n + cycle * 33.100n
  let pause_at = 15.100n + cycle * 33.100n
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
  else
    set high = \\"$now\\"
  end
end
let result = -($low + $high) / 2 * 1000
if $flips = 0
  echo \\"memory at 3.3 V: the decision does not flip between -0.0128 and 0.0128 V, no offset_33_mv\\"
else
  if $voids = 1
    echo \\"memory at 3.3 V: a decision voided, no offset_33_mv\\"
  else
    echo \\"offset_33_mv = $&result\\"
  end
end
destroy all
.endc"}
