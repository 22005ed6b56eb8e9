v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/offset_tb.py from the timing in src/pretrack/sizes.py. Do not edit.} -40 -420 0 0 0.3 0.3 {}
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
C {devices/vsource.sym} 560 -200 0 0 {name=Ven value="PWL(0.000n 0 2.000n 0 2.100n \{vdd\} 14.500n \{vdd\} 14.600n 0 20.600n 0 20.700n \{vdd\} 33.100n \{vdd\} 33.200n 0 39.200n 0 39.300n \{vdd\} 51.700n \{vdd\} 51.800n 0 57.800n 0 57.900n \{vdd\} 70.300n \{vdd\} 70.400n 0 76.400n 0 76.500n \{vdd\} 88.900n \{vdd\} 89.000n 0 95.000n 0 95.100n \{vdd\} 107.500n \{vdd\} 107.600n 0 113.600n 0 113.700n \{vdd\} 126.100n \{vdd\} 126.200n 0 132.200n 0 132.300n \{vdd\} 144.700n \{vdd\} 144.800n 0 150.800n 0 150.900n \{vdd\} 163.300n \{vdd\} 163.400n 0 169.400n 0 169.500n \{vdd\} 181.900n \{vdd\} 182.000n 0)" savecurrent=false}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l19 sig_type=std_logic lab=EN}
C {devices/gnd.sym} 560 -170 0 0 {name=l20 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vst value="PWL(0.000n 0 11.000n 0 11.100n \{vdd\} 15.500n \{vdd\} 15.600n 0 29.600n 0 29.700n \{vdd\} 34.100n \{vdd\} 34.200n 0 48.200n 0 48.300n \{vdd\} 52.700n \{vdd\} 52.800n 0 66.800n 0 66.900n \{vdd\} 71.300n \{vdd\} 71.400n 0 85.400n 0 85.500n \{vdd\} 89.900n \{vdd\} 90.000n 0 104.000n 0 104.100n \{vdd\} 108.500n \{vdd\} 108.600n 0 122.600n 0 122.700n \{vdd\} 127.100n \{vdd\} 127.200n 0 141.200n 0 141.300n \{vdd\} 145.700n \{vdd\} 145.800n 0 159.800n 0 159.900n \{vdd\} 164.300n \{vdd\} 164.400n 0 178.400n 0 178.500n \{vdd\} 182.900n \{vdd\} 183.000n 0)" savecurrent=false}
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

* offset: a warm-up cycle, then 9 halvings, in one transient
set voids = 0
set low_decided = 0
set high_decided = 0
set low = -0.0128
set high = 0.0128
alter vdn dc = $low
let cycle = 0
delete all
stop when time > 15.600n
tran 100p 183.000n
repeat 9
  let middle = ($low + $high) / 2
  set now = \\"$&middle\\"
  alter vdn dc = $now
  let cycle = cycle + 1
  let decide_at = 14.500n + cycle * 18.600n
  let pause_at = 15.600n + cycle * 18.600n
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
    set low_decided = 1
  else
    set high = \\"$now\\"
    set high_decided = 1
  end
end

* Void the run when either end of the bracket is still an end of the span
let result = -($low + $high) / 2 * 1000
if $low_decided = 0 | $high_decided = 0
  echo \\"offset: the decision does not flip inside -0.0128 to 0.0128 V, no offset_mv\\"
else
  if $voids = 1
    echo \\"offset: a decision voided, no offset_mv\\"
  else
    echo \\"offset_mv = $&result\\"
  end
end
destroy all
.endc"}
