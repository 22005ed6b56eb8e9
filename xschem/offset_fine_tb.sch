v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/offset_fine_tb.py from the timing in src/pretrack/sizes.py. Do not edit.} -40 -420 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 200 -200 0 0 {name=Vinp value="1.65" savecurrent=false}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/gnd.sym} 200 -170 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} 320 -200 0 0 {name=Vcm value="1.65" savecurrent=false}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l15 sig_type=std_logic lab=CM}
C {devices/gnd.sym} 320 -170 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} 440 -200 0 0 {name=Vdn value="0" savecurrent=false}
C {devices/lab_pin.sym} 440 -230 0 0 {name=l17 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l18 sig_type=std_logic lab=CM}
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0.000n 0 2.000n 0 2.100n \{vdd\} 20.000n \{vdd\} 20.100n 0 26.100n 0 26.200n \{vdd\} 44.100n \{vdd\} 44.200n 0 50.200n 0 50.300n \{vdd\} 68.200n \{vdd\} 68.300n 0 74.300n 0 74.400n \{vdd\} 92.300n \{vdd\} 92.400n 0 98.400n 0 98.500n \{vdd\} 116.400n \{vdd\} 116.500n 0 122.500n 0 122.600n \{vdd\} 140.500n \{vdd\} 140.600n 0 146.600n 0 146.700n \{vdd\} 164.600n \{vdd\} 164.700n 0 170.700n 0 170.800n \{vdd\} 188.700n \{vdd\} 188.800n 0 194.800n 0 194.900n \{vdd\} 212.800n \{vdd\} 212.900n 0 218.900n 0 219.000n \{vdd\} 236.900n \{vdd\} 237.000n 0 243.000n 0 243.100n \{vdd\} 261.000n \{vdd\} 261.100n 0 267.100n 0 267.200n \{vdd\} 285.100n \{vdd\} 285.200n 0 291.200n 0 291.300n \{vdd\} 309.200n \{vdd\} 309.300n 0 315.300n 0 315.400n \{vdd\} 333.300n \{vdd\} 333.400n 0 339.400n 0 339.500n \{vdd\} 357.400n \{vdd\} 357.500n 0 363.500n 0 363.600n \{vdd\} 381.500n \{vdd\} 381.600n 0 387.600n 0 387.700n \{vdd\} 405.600n \{vdd\} 405.700n 0 411.700n 0 411.800n \{vdd\} 429.700n \{vdd\} 429.800n 0 435.800n 0 435.900n \{vdd\} 453.800n \{vdd\} 453.900n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0.000n 0 16.000n 0 16.100n \{vdd\} 21.000n \{vdd\} 21.100n 0 40.100n 0 40.200n \{vdd\} 45.100n \{vdd\} 45.200n 0 64.200n 0 64.300n \{vdd\} 69.200n \{vdd\} 69.300n 0 88.300n 0 88.400n \{vdd\} 93.300n \{vdd\} 93.400n 0 112.400n 0 112.500n \{vdd\} 117.400n \{vdd\} 117.500n 0 136.500n 0 136.600n \{vdd\} 141.500n \{vdd\} 141.600n 0 160.600n 0 160.700n \{vdd\} 165.600n \{vdd\} 165.700n 0 184.700n 0 184.800n \{vdd\} 189.700n \{vdd\} 189.800n 0 208.800n 0 208.900n \{vdd\} 213.800n \{vdd\} 213.900n 0 232.900n 0 233.000n \{vdd\} 237.900n \{vdd\} 238.000n 0 257.000n 0 257.100n \{vdd\} 262.000n \{vdd\} 262.100n 0 281.100n 0 281.200n \{vdd\} 286.100n \{vdd\} 286.200n 0 305.200n 0 305.300n \{vdd\} 310.200n \{vdd\} 310.300n 0 329.300n 0 329.400n \{vdd\} 334.300n \{vdd\} 334.400n 0 353.400n 0 353.500n \{vdd\} 358.400n \{vdd\} 358.500n 0 377.500n 0 377.600n \{vdd\} 382.500n \{vdd\} 382.600n 0 401.600n 0 401.700n \{vdd\} 406.600n \{vdd\} 406.700n 0 425.700n 0 425.800n \{vdd\} 430.700n \{vdd\} 430.800n 0 449.800n 0 449.900n \{vdd\} 454.800n \{vdd\} 454.900n 0)" savecurrent=false}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l21 sig_type=std_logic lab=STROBE}
C {devices/gnd.sym} 680 -170 0 0 {name=l22 lab=GND}
C {devices/code_shown.sym} -40 200 0 0 {name=models only_toplevel=true
value=".param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"}
C {devices/code_shown.sym} -40 320 0 0 {name=control only_toplevel=true
value=".control
set num_threads=1
option reltol=1e-4
save v(vdd) v(outp) v(outn)

* offset: a warm-up cycle, decisions at the two ends, then 16 halvings, in one transient
set voids = 0
set flips = 1
set low = -0.0128
set high = 0.0128
alter vdn dc = $low
let cycle = 0
delete all
stop when time > 25.000n
tran 100p 458.800n
foreach end $low $high
  alter vdn dc = $end
  let cycle = cycle + 1
  let decide_at = 23.900n + cycle * 24.100n
  let pause_at = 25.000n + cycle * 24.100n
  delete all
  stop when time > $&pause_at
  resume
  meas tran high_p find v(outp) at=$&decide_at
  meas tran high_n find v(outn) at=$&decide_at
  meas tran supply find v(vdd) at=$&decide_at
  let decision = high_p - high_n
  if abs(decision) < supply / 2
    echo \\"offset at $end V void outputs equal\\"
    set voids = 1
  end
  if $end * decision > 0
    set flips = 0
  end
end
repeat 16
  let middle = ($low + $high) / 2
  set now = \\"$&middle\\"
  alter vdn dc = $now
  let cycle = cycle + 1
  let decide_at = 23.900n + cycle * 24.100n
  let pause_at = 25.000n + cycle * 24.100n
  delete all
  stop when time > $&pause_at
  resume
  meas tran high_p find v(outp) at=$&decide_at
  meas tran high_n find v(outn) at=$&decide_at
  meas tran supply find v(vdd) at=$&decide_at
  let decision = high_p - high_n
  if abs(decision) < supply / 2
    echo \\"offset at $now V void outputs equal\\"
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
  echo \\"offset: the decision does not flip between -0.0128 and 0.0128 V, no offset_mv\\"
else
  if $voids = 1
    echo \\"offset: a decision voided, no offset_mv\\"
  else
    echo \\"offset_mv = $&result\\"
  end
end
destroy all
.endc"}
